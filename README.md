# hubphotocounter

hubphotocounter is a photocurrent-to-count converter for IHP SG13G2. It takes 1 nA to 31 nA from an
InGaAs photodiode placed beside it and returns the count of a frame of 128 or 1024 clocks at 10 MHz,
for laser-absorption gas sensing. It is a first-order charge-balancing modulator. The photocurrent is
integrated on a MIM capacitor, and whenever a latched comparator finds the integrator past its
threshold, a switched-capacitor packet charged from the reference is dumped onto the summing node. The
count is therefore the photocharge of the frame over the packet charge, C_cup (VREF - (V_IN - V_CM)).

The analog blocks are transistor-level circuits on sg13_lv devices for a 1.08 V to 1.32 V supply and
0 C to 70 C. The frame counter is synthesisable SystemVerilog and runs inside every whole-circuit
simulation through ngspice's d_cosim with Icarus Verilog.

## Block diagram

```
               PDB (replica of IN's level)
                |
 photodiode  [ 5 pF || 500 Mohm || Iph ]                 VTH
                |                                         |
 IN  -----------+------- summing node ------+----[ C_f, cleared to V_CM - VTHR ]-+
                |                           |                                    |
                |                    [ cascoded CS OTA ] --- VINT ---------------+--> [ latched comparator + SR latch ] -- FIRE
                |                                                                                                        |
                +--<-- [ cup C_cup: plate A VSS/VREF, plate B V_CM/IN ] <-- P1 P2 DMP CMB <-- [ phases, DEC flip-flop ] <--+
 VREF -----------^                                                                               |        ^
 CLK ---------------------------------------------------------------------------------------------+        | FRST
 RST_N, FRAME_SEL --> [ frame counter (RTL) ] <-- DEC                                                       |
                       |  COUNT[9:0], DONE, OVER ------------------------------------------------------------+
        [ beta-multiplier bias with start-up ] --> VBP, VCP, VCN, VTH, VTHR
```

## Results

<!-- results: written by scripts/readme_results.py -->
Run `signoff-2026-12-25-ci3` (`signoff run signoff/photocounter.toml` on commit a0e7109, 2026-12-25), kept in runs/signoff-2026-12-25-ci3/. Every bench that holds pc_core simulates its extraction, with the other cells as schematics, and its rows say 'on the extracted core' here (signoff's own table, kept in the run folder, calls them 'on the schematic' because the bench also holds schematic cells). Benches that simulate the extracted pc_core: frame128, dark128, overload, frame_start, integrator_loop, packet, model_sweep, model_agreement; the others (comparator, phases, bias_startup, logic_bench, logic_flow) hold schematic cells or no cell. Verdict of that run: FAIL.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, typical | at most 1 | 0.5 | counts | tt | 0.5 | 0.5 | met on the extracted core |
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, extracted core, every corner | at most 2 | 0.6 | counts | ff_hot | 0.5 | 0.6 | met on the extracted core |
| Share of clocks that fire at 31 nA, 128-clock frame, typical | at least 78, at most 92 | 84.25 | % | tt | 84.25 | 84.25 | met on the extracted core |
| Share of clocks that fire at 31 nA, 128-clock frame, every corner | at least 70, at most 97 | 92.91 | % | ff_hot | 77.17 | 92.91 | met on the extracted core |
| Count with no photocurrent, 128-clock frame, every corner | at most 1 | 0 | counts | tt | 0 | 0 | met on the extracted core |
| Count with no photocurrent, 128-clock frame, mismatch run at typical | at most 1 | 0 | counts | tt sample 1 | 0 | 0 | met on the extracted core |
| Total supply power, whole circuit on transistors, typical | at most 0.12 | 0.061313 | mW | tt | 0.061313 | 0.061313 | met on the extracted core |
| Integrator loop phase margin with its feedback capacitor, the photodiode and the comparator load, extracted, every corner | at least 55 | 100.08 | deg | ss_cold | 100.08 | 112.45 | met on the extracted core |
| Bias current error 20 us after the end of a 10 us supply ramp, every corner | at most 5 | 0 | % | tt | 0 | 0 | met on the schematic |
| Model, largest count error from the endpoint line, 1024-clock frame, 16 log-spaced inputs from 1 to 31 nA, every corner | at most 2 | 0.8196 | counts | ss_cold | 0.61 | 0.8196 | met on the extracted core |
| Model against transistors, largest count difference at 1, 4, 8, 16 and 31 nA, 128-clock frame, typical | at most 1 | 1 | counts | tt | 1 | 1 | met on the extracted core |
| Self-checking frame counter testbench, failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Frame counter outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Frame counter through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Frame counter, worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.8021 | ns | tt | 0.8021 | 0.8021 | met |
| Frame counter, worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.0508 | ns | tt | 0.0508 | 0.0508 | met |
| Transistors, largest count error from the endpoint line, 1024-clock frame, typical (make target) | at most 2 |  | counts |  |  |  | not measured (stretch) |
| Model, count noise at 16 nA, 1024-clock frame (estimate from .noise) | at most 0.5 | 0.1797 | counts rms | ff_hot | 0.1458 | 0.1797 | met on the extracted core (stretch) |
| Area of the drawn core | no limit | 9603.3 | um2 | the bounding box of pc_core | 9603.3 | 9603.3 | measured (stretch) |
| Packets delivered less counts, largest over the five frames; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the extracted core |
| Packets delivered less count in the dark frame; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the extracted core |
| VINT under VTH six periods into a dark frame, after C_f has been cleared, in packets of the same run | at least 0.25, at most 0.75 | 0.37205 | packets | ss_cold | 0.37205 | 0.53566 | met on the extracted core |
| VINT under VTH six periods into a dark frame, mismatch run at typical, in packets | at least 0.25, at most 0.75 | 0.36956 | packets | tt sample 10 | 0.36956 | 0.51056 | met on the extracted core |
| Count at zero input on the endpoint line of the five 128-clock frames | at least -1, at most 1 | 0.5667 | counts | tt | -0.1667 | 0.5667 | met on the extracted core |
| 10 nA frame after two 100 nA frames, difference from the steady 10 nA count | at most 1 | 0 | counts | tt | 0 | 0 | met on the extracted core |
| Reference current of the ramped bias 20 us after the ramp; a bias stuck off reads far below 2 uA | at least 2, at most 5 | 4.843 | uA | ff_hot | 2.6898 | 4.843 | met on the schematic |
| Summing node less the cup's common-mode line, averaged over the packet run | at least -2, at most 2 | 0.25473 | mV | ss_cold | 0.013782 | 0.25473 | met on the extracted core |
| Comparator decision time at 10 uV overdrive, from the clock edge to FIRE | at most 4 | 2.9812 | ns | ss_cold | 1.1635 | 2.9812 | met on the schematic |
| Smallest gap between P1 and P2 | at least 0.5 | 1.417 | ns | ff_hot | 1.417 | 3.086 | met on the schematic |
| Smallest gap between DMP and CMB | at least 0.5 | 1.1349 | ns | ff_hot | 1.1349 | 2.6182 | met on the schematic |
| DMP low before P1 rises | at least 0.5 | 1.3537 | ns | ff_hot | 1.3537 | 2.9375 | met on the schematic |
| Smallest gap between YIN and YCM, the two switches of C_f's input plate | at least 0.5 | 0.8584 | ns | ff_hot | 0.8584 | 2.0115 | met on the schematic |
| C_f's input plate leaves IN before RTH holds VINT on VTHR | at least 0.5 | 0.8518 | ns | ff_hot | 0.8518 | 1.988 | met on the schematic |
| OVER is set after a frame at 100 nA | at least 1 | 1 | flag | tt | 1 | 1 | met on the extracted core |
| OVER is clear after the first 10 nA frame that follows an overload | at most 0 | 0 | flag | tt | 0 | 0 | met on the extracted core |

The drawn core, `signoff run signoff/pc_core.toml` in the same run: verdict PASS; DRC pass (pc_core: no violation), LVS pass (pc_core: 69 devices and 23 ports match), PEX pass (pc_core: 676.4 fF and 0 resistors of wiring in build/signoff/pc_core/netlists/pc_core.spice); area 9603 um2, 676 fF of extracted wiring capacitance. Its rows simulate the extracted pc_core alone, with its bias lines, switch phases and comparator load made in the bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin of the extracted pc_core with the photodiode on PDB, worse end of the VINT window | at least 55 | 100.04 | deg | ss_cold | 100.04 | 112.24 | met |
| Charge per dump of the extracted cup, from the integration slopes with and without dumps; 3.18 fC to 4.41 fC keeps the fill at 31 nA inside 70% to 97% | at least 3.2, at most 4.4 | 3.3887 | fC | ff_hot | 3.3887 | 4.0938 | met |
<!-- end of results -->

The table above and doc/block_figures.md come from the run named at its head; doc/block_figures.md
also lists each simulation's analysis time. That run (a whole `.ci/run` on a clean clone) ended SIGNOFF
FAIL: every one of the 32 rows is met at every corner, and pc_core signs off (PASS), but of the planted
faults of the converter only the bias start-up and FRAME_SEL faults counted as caught. The cup fault
moved the model's 1024-clock INL to 100 counts at tt and 187 at ff_hot, yet with the fault the model's
frame_start deck found no operating point at ss_cold, so the row had no value there and counted as an
error. That fault now stands in signoff/pending (photocounter:faults:cup_unit_small) with the other
open items, and the next run of CI is to show it caught. The model rows come from the Python loop model, whose
parameters the model_sweep and model_agreement benches simulate at each corner from the blocks (the
extracted pc_core among them); model_agreement also runs the five 128-clock frames of the whole circuit
at tt and compares the counts. The logic rows come from the frame counter's testbench in Icarus and from
its OpenROAD flow. The 1024-clock transistor frames are run by `make frame1024` outside CI; their last
run is in runs/frame1024-2026-12-24 (INL 0.60 count at tt, extracted core), on commit 35edcec, before the
frame start that clears C_f with its input plate detached; they have not been run on the present circuit. The whole-circuit decks step
onto a grid of points repeated every clock period (benches/common/step_control.spice), fine through each
comparator decision and coarse where nothing switches, because ngspice retries a rejected step from a
diverged Newton iterate, which the kit's compiled MOS model turns into NaN (doc/design_notes.md). The
crossings of the ranges (ff_hot_lowv, ss_bcs, ff_wcs) are run by `make crossings` outside CI; their last
run, crossings-2026-12-25 on the extracted core, meets every limit that the specification sets at every
corner, and two of dark128's ten mismatch samples at ss_bcs find no operating point (doc/crossings.md).

## Drawn core

![pc_core as drawn](doc/pc_core_layout.png)

pc_core as layout/pc_core.tcl draws it (picture made by `make plots`). From the top: the PMOS loads and
cascodes, the NMOS cascodes, the input devices, the input sinks, the switch row (the reset T-switch, the
FB and RTH switches and, straight above the cup, its four switches and the two switches of C_f's input
plate y), then the capacitor row (D CF CF D CUP D CF CF D, where D is a dummy unit) and the V_CM
decoupling capacitor. The V_CM and PDB replica units sit in the middle of the input device's units in
each stacked row. Each transistor row has a wiring channel below it for drains, sources and guard ring,
and one above it for gates. The cup's plates have no tracks, only a short strap and one lead each, with
VSS between the leads, so the wiring between them is 0.33 fF against the cup's 12 fF. x and VINT have
their Metal4 columns among their own leads, y has one track in the capacitor channel, and the other nets
join their tracks in columns on the right. doc/core_wiring.md gives the extracted wiring of the cup's
plates, of y and of the output node, before and after the redraw. Every whole-circuit and block row that
holds pc_core simulates its extraction, and signoff/pc_core.toml judges the core alone (DRC, LVS, the
loop's phase margin and the packet per dump).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN | analog in | Photodiode cathode, the integrator's summing node |
| PDB | analog out | Photodiode anode return, held at IN's level so that the 500 Mohm shunt sees about 0 V |
| VREF | analog in | Packet reference, 0.298 V from the bench, one value at every corner |
| CLK | digital in | 10 MHz clock |
| RST_N | digital in | Asynchronous reset of the frame counter, active low |
| FRAME_SEL | digital in | 0 selects 128 clocks, 1 selects 1024 clocks, taken at the start of each frame |
| COUNT[9:0] | digital out | Count of the last complete frame, 0 to N - 1 |
| DONE | digital out | High for one clock when COUNT is loaded |
| OVER | digital out | The last frame fired on every counted decision (input above full scale) |

## Operation

Each clock period is 100 ns. The comparator decides at the rising edge of CLK, and a flip-flop copies
its answer into DEC about 5 ns later. DEC alone steers plate B of the cup onto the summing node (DMP) or
onto V_CM (CMB) while plate A rises from VSS to VREF (P2), so every counted decision is a delivered
packet. The frame counter samples DEC at the falling edge of CLK.

A frame is N periods (N = 128 or 1024). In the first half of period 0, C_f's input plate leaves IN and
is cleared to V_CM while a switch holds VINT, and so C_f's output plate, on VTHR, half a packet's step
under VTH. The OTA keeps its integrate bias and IN floats on the photodiode, so when the plate returns
to IN the loop holds IN where it was, and every frame starts about half a packet under VTH. The count
therefore rounds the photocharge to whole packets rather than truncating it, and a dark frame counts 0.
The decision of period 0 is not counted. The decisions of periods 1 to N - 1 are counted, so the count
runs from 0 to N - 1, and the photocharge is integrated over (N - 1) periods, because the charge of the
detached half period stays on the photodiode and reaches C_f when the plate returns. COUNT, DONE and OVER
change at the falling edge of CLK in the last period of a frame.

After a frame that set OVER the counter holds 8 recovery clocks before the next frame. In the first two
the OTA is closed in unity gain and IN is shorted to PDB for a few nanoseconds, which takes IN back from
the overload, then C_f is cleared twice and the loop runs uncounted. The short is made only after an
overload, because every short moves the photodiode's voltage by the IN-to-PDB offset and so adds that
offset times 5 pF to the next frame's charge.

Start-up: ramp the supply and wait for the bias to settle (within 20 us of the end of a 10 us ramp at
every corner, row bias_startup), then hold RST_N low for at least one clock period and release it with
the clock running. The counter then settles the integrator for 20 clock periods: 4 in unity gain, which
give IN its level, 2 that clear C_f, and 14 with the loop running uncounted, so that PDB has returned
before any charge is counted. The first frame begins at the rising clock edge after those 20 periods and
takes its length from FRAME_SEL at that moment. Its count is valid, and DONE first rises 20 + N clock
periods after RST_N. No DONE comes before the first whole frame. The whole-circuit benches start this
way: RST_N is released at 120 ns, inside the second clock period, and the first frame begins at 2.1 us.

## Using it

The datasheet (doc/datasheet.md) is the user guide. You need the IHP SG13G2 PDK under `$PDK_ROOT`,
ngspice 45 with XSPICE and its Icarus Verilog bridge (ivlng), xschem, Icarus Verilog, Magic (which draws
the core), KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the sign-off command `signoff`, which the project relies on
for every check. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Netlists the cells, builds the counter, draws pc_core and runs the five typical 128-clock frames, printing the counts (about 20 minutes on one core) |
| `make test` | Runs the Python tests, draws pc_core, then `signoff run` on every configuration in signoff/ |
| `make layout` | Draws pc_core with Magic (layout/pc_core.tcl) into build/layout/pc_core.gds |
| `make plots` | Redraws doc/pc_core_layout.png from that layout with KLayout |
| `make logic_bench` | Runs the frame counter's self-checking testbench and reset test in Icarus (seconds); prints `failures` and `reset_unknowns` |
| `make logic_flow` | Takes the frame counter through the stock OpenROAD flow in build/flow/ (about two minutes); prints `violations`, `slack_slow_ns` and `slack_fast_ns` |
| `make frame1024` | Runs the five 1024-clock transistor frames at tt, one run each, and prints their INL (about 45 minutes on five cores; outside CI, recorded in runs/) |
| `make crossings` | Runs the converter's benches at the three crossings of the ranges and dark128's ten mismatch samples at one of them (outside CI, recorded in doc/crossings.md) |
| `signoff sim signoff/photocounter.toml model_sweep --corner tt` | Measures the loop model's parameters from the blocks at one corner and prints the model's 1024-clock INL and count noise |
| `scripts/plots.py --run NAME` | Redraws the datasheet's transfer plots from runs/NAME/transfer.csv |
| `scripts/readme_results.py --run NAME` | Copies the last sign-off run into runs/NAME and into the table above |

CI runs `.ci/run`, which installs the Python packages, builds everything from source, runs `make test`
and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: pc_bias, pc_core, pc_comparator, pc_phases |
| spice/ | photocounter.spice, the hand-written top level |
| layout/ | pc_core.tcl, the Magic script that draws the core |
| rtl/ | pc_frame_counter.sv, and its self-checking testbench in rtl/tb/ |
| benches/ | ngspice testbenches, one per figure group |
| photocounter/ | Python measurements (endpoint-line linearity, frame figures) |
| model/ | The Python loop model, its parameter extraction and the count-noise measurement |
| flow/ | OpenROAD flow script, configuration and constraints of the frame counter |
| signoff/ | sign-off configurations (photocounter.toml for the converter, pc_core.toml for the drawn core), the locked specification rows and the pending list |
| tests/ | pytest tests of the Python measurements; tests/faults/ holds the planted faults, patches that signoff applies to a copy |
| doc/ | datasheet, design review, design notes, block figures and the plots |
| runs/ | records of sign-off runs named in the documents |

The design follows the cup-and-bucket converter of C. E. Crowder, "A Low-Power, Laser-Based Delta-Sigma
Modulator for the Measurement of Atmospheric Gas Composition" (Master's thesis, University of Tennessee,
2015), sections 3.2 to 3.5, ported to SG13G2 with the changes recorded in doc/design_review.rst.
