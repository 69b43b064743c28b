"""Loop parameters from block simulations"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.loop import KEYS, ParameterError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NOISE_FILE = "core_noise.txt"

# Figures that each deck must print
CORE_FIGURES = (
    "dc_gain_lo_db",
    "dc_gain_hi_db",
    "leakage_lo_pa",
    "leakage_hi_pa",
    "pdb_in_lo_mv",
    "pdb_in_hi_mv",
    "cf_ff",
)
COMPARATOR_FIGURES = ("trip_up_mv", "trip_down_mv")
START_FIGURES = ("start_offset_mv",)
PACKET_FIGURES = ("qpkt_fc", "residue_pct")

# The packet bench's white-noise floor is read below this frequency
WHITE_NOISE_HZ = 10e3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_figures(text, names):
    """Pick `name = number` lines out of a simulator log; raise unless every name is a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            raise ParameterError(f"figure {name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ParameterError(f"figure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ParameterError(f"figure {name} is not finite: {found[name]}")
        figures[name] = value
    return figures


def read_noise(path):
    """Return frequency, output noise at VINT and photocurrent-referred noise from wrdata columns."""
    try:
        text = Path(path).read_text()
        table = np.array([[float(field) for field in line.split()] for line in text.splitlines() if line.strip()])
    except (OSError, ValueError) as error:
        raise ParameterError(f"noise spectrum {path} cannot be read: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] < 4:
        raise ParameterError(f"noise spectrum {path} holds too few rows or columns")
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"noise spectrum {path} holds values that are not finite")
    return table[:, 0], table[:, 1], table[:, 3]


def noise_parameters(frequency, output, referred):
    """Split the .noise result into a white input current and the noise sampled on VINT.

    The white part is integrated by the loop over the whole frame. What is left of VINT's noise
    after that part is removed is charge that the OTA and PDB move onto C_f and back, so it is
    sampled at each decision instead of accumulated.
    """
    if np.any(referred <= 0) or np.any(output < 0):
        raise ParameterError("the noise spectrum holds a zero or negative density")
    low = frequency <= WHITE_NOISE_HZ
    if not np.any(low):
        raise ParameterError(f"the noise spectrum starts above {WHITE_NOISE_HZ} Hz")
    white = float(np.median(referred[low] ** 2))
    transfer = output / referred
    excess = np.clip(output**2 - white * transfer**2, 0.0, None)
    sampled = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(frequency)))
    return {"input_noise_fa2_hz": white * 1e30, "sample_noise_uv": math.sqrt(sampled) * 1e6}


def combine(core, comparator, start, packet, temperature_c):
    """Turn the decks' figures into the model's parameter set."""
    parameters = {
        "qpkt_fc": packet["qpkt_fc"],
        "residue_pct": packet["residue_pct"],
        "cf_ff": core["cf_ff"],
        # The OTA gain is taken at the worse end of the VINT window
        "dc_gain_db": min(core["dc_gain_lo_db"], core["dc_gain_hi_db"]),
        # Leakage and shunt offset act over the whole window, so the two ends are averaged
        "leakage_pa": 0.5 * (core["leakage_lo_pa"] + core["leakage_hi_pa"]),
        "pdb_in_mv": 0.5 * (core["pdb_in_lo_mv"] + core["pdb_in_hi_mv"]),
        "trip_up_mv": comparator["trip_up_mv"],
        "trip_down_mv": comparator["trip_down_mv"],
        "start_offset_mv": start["start_offset_mv"],
        "temperature_c": temperature_c,
        "input_noise_fa2_hz": core["input_noise_fa2_hz"],
        "sample_noise_uv": core["sample_noise_uv"],
    }
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise ParameterError(f"no source for {', '.join(missing)}")
    return parameters


def spice_init(directory):
    """Write the simulator start-up file: the kit's compiled models and one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        model = kit / f"{name}.osdi"
        if not model.is_file():
            raise ParameterError(f"compiled model {model} is missing")
        lines.append(f"osdi {model}")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_deck(text, deck, header, netlist):
    """Write a deck with the corner's header and cells in front of its body, start ngspice on it in the
    deck's folder, and return the process, its open log and the log's path."""
    title, _, body = text.partition("\n")
    deck = Path(deck)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}")
    logfile = deck.with_suffix(".log")
    output = open(logfile, "w")
    process = subprocess.Popen(
        ["ngspice", "-b", deck.name],
        cwd=deck.parent,
        stdout=output,
        stderr=subprocess.STDOUT,
        env={**os.environ, "ROOT": str(ROOT)},
    )
    return process, output, logfile


def run_deck(source, directory, header, netlist, names):
    """Simulate one deck with the corner's header and cells; return its figures."""
    log(f"model: simulating {Path(source).name}")
    process, output, logfile = start_deck(Path(source).read_text(), directory / Path(source).name, header, netlist)
    result = process.wait()
    output.close()
    if result != 0:
        raise ParameterError(f"{Path(source).name} failed with exit code {result}, see {logfile}")
    return read_figures(logfile.read_text(errors="replace"), names)


def packet_deck():
    """The packet deck, or the one that MODEL_PACKET_DECK names."""
    deck = Path(os.environ.get("MODEL_PACKET_DECK", DECKS / "packet.sp"))
    if not deck.is_file():
        raise ParameterError(f"packet deck {deck} is missing")
    return deck


def measure(directory, header=None, netlist=None, temperature_c=None):
    """Run the block decks in `directory` at the corner of `header`; return the model's parameters."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if temperature_c is None:
        temperature_c = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist:
        raise ParameterError("no corner header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    try:
        temperature_c = float(temperature_c)
    except (TypeError, ValueError):
        raise ParameterError(f"temperature {temperature_c!r} is not a number") from None
    spice_init(directory)

    # Integrator with its real loads
    (directory / NOISE_FILE).unlink(missing_ok=True)
    core = run_deck(DECKS / "core_operating.sp", directory, header, netlist, CORE_FIGURES)
    core.update(noise_parameters(*read_noise(directory / NOISE_FILE)))

    # Comparator, frame start and packet
    comparator = run_deck(DECKS / "comparator_trip.sp", directory, header, netlist, COMPARATOR_FIGURES)
    start = run_deck(ROOT / "benches" / "frame_start.sp", directory, header, netlist, START_FIGURES)
    packet = run_deck(packet_deck(), directory, header, netlist, PACKET_FIGURES)

    return combine(core, comparator, start, packet, temperature_c)
