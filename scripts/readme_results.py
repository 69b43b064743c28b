#!/usr/bin/env python3
"""Copy the results of the last sign-off run into runs/, the README's results table and doc/block_figures.md."""

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) =(?: (\S.*))?$")
BEGIN = "<!-- results: written by scripts/readme_results.py -->"
# ngspice's echo prints 1.24E-06 where print and meas print 1.240000e-06. A meas result pads its name
# and puts two spaces after the '=', so only echo and print lines are figure lines.
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) =(?: (\S.*))?$")
BLOCK_BENCHES = ["packet", "comparator", "integrator_loop", "bias_startup", "phases"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
END = "<!-- end of results -->"
SHEET_BEGIN = "<!-- characteristics: written by scripts/readme_results.py -->"
SHEET_END = "<!-- end of characteristics -->"
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
TRANSFER = re.compile(r"^(count|model_count_1024|model_count)_([0-9.]+)(na|pa)$")
TRANSFER_BENCHES = {
    "frame128": {"count": ("transistors", 128)},
    "model_agreement": {"model_count": ("model", 128)},
    "model_sweep": {"model_count_1024": ("model", 1024)},
}


class FigureError(ValueError):
    """A log line that has the shape of a figure but no number after its '='."""


def checked_number(value, log, line_number, line):
    """The printed value, once it reads as one number in either exponent form."""
    if value is None or not NUMBER.fullmatch(value):
        raise FigureError(f"{log}, line {line_number}: no number in the figure line '{line}'")
    return value


def read_figures(log):
    """Every figure that a bench's log prints as 'name = number', as (name, value as printed) in order."""
    figures = []
    for line_number, line in enumerate(Path(log).read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line.strip())
        if match:
            figures.append((match[1], checked_number(match[2], log, line_number, line.strip())))
    return figures


def analysis_seconds(log):
    """The analysis time that rusage printed in a log, or None where it printed none."""
    for line_number, line in enumerate(Path(log).read_text(errors="replace").splitlines(), 1):
        match = ANALYSIS_TIME.match(line.strip())
        if match:
            return float(checked_number(match[1], log, line_number, line.strip()))
    return None


def holds_cell(deck, cell):
    """True where a deck or a file that it includes from the project instantiates the cell."""
    text = Path(deck).read_text()
    if re.search(rf"\b{cell}\s*$", text, re.M):
        return True
    return any(holds_cell(path, cell) for path in INCLUDE.findall(text) if Path(path).is_file())


def drawn_rows(settings, holders):
    """The 'about' text of every row whose bench is one of the holders of the drawn cell."""
    specs = list(settings.get("spec", []))
    if "include" in settings:
        specs += tomllib.loads(Path(settings["include"]).read_text()).get("spec", [])
    return {spec["about"] for spec in specs if spec["figure"].split(".")[0] in holders}


def holding_benches(settings, cell):
    """Names of the benches that simulate the cell: decks that instantiate it, commands that list it."""
    names = []
    for bench in settings.get("bench", []):
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        if (bench.get("deck") and holds_cell(bench["deck"], cell)) or cell in listed:
            names.append(bench["name"])
    return names


def transfer_points(source):
    """Every transfer point that the frame and model benches printed, as rows for transfer.csv."""
    rows = []
    logs = sorted((source / "spec").glob("*/*/run.log")) + sorted((source / "spec").glob("*/*/command.log"))
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        if bench not in TRANSFER_BENCHES:
            continue
        for name, value in read_figures(log):
            match = TRANSFER.match(name)
            if match and match[1] in TRANSFER_BENCHES[bench]:
                kind, clocks = TRANSFER_BENCHES[bench][match[1]]
                current_na = float(match[2]) * (1e-3 if match[3] == "pa" else 1.0)
                rows.append({"source": kind, "corner": corner, "clocks": clocks,
                             "input_na": f"{current_na:g}", "count": f"{float(value):g}"})
    return rows


def block_columns(source):
    """For each block bench, every figure that it printed, corner by corner."""
    benches = {}
    for name in BLOCK_BENCHES:
        columns = benches.setdefault(name, {})
        for corner in CORNERS:
            log = source / "spec" / name / corner / "run.log"
            if not log.is_file():
                raise FileNotFoundError(f"{log} is missing")
            for figure, value in read_figures(log):
                columns.setdefault(figure, {})[corner] = value
    return benches


def mark_extracted(table, rows):
    """Say 'on the extracted core' in the status of the rows whose bench holds the drawn cell."""
    lines = []
    for line in table.splitlines():
        cells = line.split(" | ")
        if cells[0].lstrip("| ") in rows:
            line = line.replace("on the schematic", "on the extracted core")
        lines.append(line)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="photocounter", help="configuration name under build/signoff")
    parser.add_argument("--core", default="pc_core", help="configuration name of the drawn core")
    parser.add_argument("--run", required=True, help="name of the run folder to make under runs/")
    parser.add_argument("--commit", default="HEAD", help="commit that the run was made on")
    args = parser.parse_args()

    source = Path("build/signoff") / args.config
    table, values, report = source / "spec/table.md", source / "spec/values.csv", source / "report.json"
    core = Path("build/signoff") / args.core
    core_table, core_report = core / "spec/table.md", core / "report.json"
    for path in (table, values, report, core_table, core_report):
        if not path.is_file():
            print(f"readme_results: {path} is missing; run signoff first", file=sys.stderr)
            return 1

    # read every log before anything is written
    try:
        points = transfer_points(source)
        benches = block_columns(source)
        run_logs = sorted((source / "spec").glob("*/*/run.log"))
        seconds = {log: analysis_seconds(log) for log in run_logs}
    except (FigureError, FileNotFoundError) as error:
        print(f"readme_results: {error}", file=sys.stderr)
        return 1
    if not points:
        print(f"readme_results: no transfer points under {source}", file=sys.stderr)
        return 1

    # keep the run's record
    record = Path("runs") / args.run
    record.mkdir(parents=True, exist_ok=True)
    for path in (table, values):
        shutil.copy(path, record / path.name)
    shutil.copy(core_table, record / f"{args.core}_table.md")
    with open(record / "transfer.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["source", "corner", "clocks", "input_na", "count"])
        writer.writeheader()
        writer.writerows(points)
    commit = subprocess.run(["git", "rev-parse", "--short", args.commit], capture_output=True, text=True).stdout.strip()
    verdict = re.search(r'"verdict"\s*:\s*"([^"]+)"', report.read_text())
    print(f"readme_results: run {args.run}, commit {commit}, verdict {verdict[1] if verdict else 'unknown'}")

    # rewrite the README section
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("readme_results: README.md has no results markers", file=sys.stderr)
        return 1
    core_json = json.loads(core_report.read_text())
    figures = core_json.get("figures", {})
    area, wiring = figures.get(f"{args.core}.area_um2"), figures.get(f"{args.core}.wiring_fF")
    if area is None or wiring is None:
        print(f"readme_results: {core_report} has no area or wiring figure", file=sys.stderr)
        return 1
    checks = core_json.get("checks", {})
    drawn = []
    for name in ("drc", "lvs", "pex"):
        check = checks.get(name, {})
        summary = "; ".join(f"{i['name']}: {i['text']}" for i in check.get("items", [])) or "no item"
        drawn.append(f"{name.upper()} {check.get('status', 'not run')} ({summary})")
    settings = tomllib.loads((Path("signoff") / f"{args.config}.toml").read_text())
    holders = holding_benches(settings, args.core)
    others = [bench["name"] for bench in settings.get("bench", []) if bench["name"] not in holders]
    extracted = drawn_rows(settings, set(holders))
    if not extracted:
        print(f"readme_results: no row's bench holds {args.core}", file=sys.stderr)
        return 1
    body = (
        f"{BEGIN}\n"
        f"Run `{args.run}` (`signoff run signoff/{args.config}.toml` on commit {commit}, {date.today()}), "
        f"kept in runs/{args.run}/. Every bench that holds {args.core} simulates its extraction, with the "
        f"other cells as schematics, and its rows say 'on the extracted core' here (signoff's own table, "
        f"kept in the run folder, calls them 'on the schematic' because the bench also holds schematic cells). "
        f"Benches that simulate the extracted {args.core}: {', '.join(holders)}; the others "
        f"({', '.join(others)}) hold schematic cells or no cell. "
        f"Verdict of that run: {verdict[1] if verdict else 'unknown'}.\n\n"
        f"{mark_extracted(table.read_text().strip(), extracted)}\n\n"
        f"The drawn core, `signoff run signoff/{args.core}.toml` in the same run: verdict "
        f"{core_json.get('verdict', 'unknown')}; {', '.join(drawn)}; area "
        f"{area:.0f} um2, {wiring:.0f} fF of extracted wiring capacitance. Its rows simulate the "
        f"extracted {args.core} alone, with its bias lines, switch phases and comparator load made in the bench.\n\n"
        f"{core_table.read_text().strip()}\n"
        f"{END}"
    )
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + body + rest.split(END, 1)[1])
    print("readme_results: README.md results table rewritten")

    # rewrite the datasheet's characteristics
    datasheet = Path("doc/datasheet.md")
    text = datasheet.read_text()
    if SHEET_BEGIN not in text or SHEET_END not in text:
        print("readme_results: doc/datasheet.md has no characteristics markers", file=sys.stderr)
        return 1
    sheet = (
        f"{SHEET_BEGIN}\n"
        f"Run `{args.run}` (commit {commit}), verdict {verdict[1] if verdict else 'unknown'}.\n\n"
        f"{mark_extracted(table.read_text().strip(), extracted)}\n"
        f"{SHEET_END}"
    )
    head, rest = text.split(SHEET_BEGIN, 1)
    datasheet.write_text(head + sheet + rest.split(SHEET_END, 1)[1])
    print("readme_results: doc/datasheet.md characteristics rewritten")

    # write every figure of the block benches, corner by corner
    lines = [
        "# Block figures",
        "",
        f"Every figure that the block benches printed in run `{args.run}` (commit {commit}), read from the",
        "benches' ngspice logs by scripts/readme_results.py. "
        + ", ".join(name for name in BLOCK_BENCHES if name in holders)
        + f" simulate the extracted {args.core}; the other block benches hold schematic cells only.",
    ]
    for name, columns in benches.items():
        lines += ["", f"## {name}", "", "| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
        lines += [f"| {figure} | " + " | ".join(values.get(c, "") for c in CORNERS) + " |" for figure, values in columns.items()]
    # add the simulation time of every run, as ngspice's own rusage line in the run's log reports it
    lines += ["", "## Run times", "",
              "Analysis time of each run in that sign-off run, from the 'Total analysis time' line that the deck",
              "prints with rusage, with the runs sharing 8 cores. A run whose log has no such line says so.", "",
              "| Bench | Run | Minutes |", "|---|---|---|"]
    for log in run_logs:
        minutes = f"{seconds[log] / 60:.1f}" if seconds[log] is not None else "not recorded"
        lines.append(f"| {log.parent.parent.name} | {log.parent.name} | {minutes} |")
    Path("doc/block_figures.md").write_text("\n".join(lines) + "\n")
    print("readme_results: doc/block_figures.md written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
