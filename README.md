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
 IN  -----------+------- summing node ------+----[ C_f, reset to VTH - V_IN ]----+
                |                           |                                    |
                |                    [ cascoded CS OTA ] --- VINT ---------------+--> [ latched comparator + SR latch ] -- FIRE
                |                                                                                                        |
                +--<-- [ cup C_cup: plate A VSS/VREF, plate B V_CM/IN ] <-- P1 P2 DMP CMB <-- [ phases, DEC flip-flop ] <--+
 VREF -----------^                                                                               |        ^
 CLK ---------------------------------------------------------------------------------------------+        | FRST
 RST_N, FRAME_SEL --> [ frame counter (RTL) ] <-- DEC                                                       |
                       |  COUNT[9:0], DONE, OVER ------------------------------------------------------------+
        [ beta-multiplier bias with start-up ] --> VBP, VCP, VCN, VTH
```

## Results

<!-- results: written by scripts/readme_results.py -->
Run `signoff-2026-12-23-ci4` (`signoff run signoff/photocounter.toml` on commit fee78de, 2026-12-24), kept in runs/signoff-2026-12-23-ci4/. Every figure of this table comes from transistor-level schematics: the whole-circuit and block benches do not use the drawn core yet. Verdict of that run: OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, typical | at most 1 | 1 | counts | tt | 1 | 1 | met on the schematic |
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, extracted core, every corner | at most 2 | 1.2 | counts | ff_hot | 0.7 | 1.2 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, typical | at least 78, at most 92 | 83.46 | % | tt | 83.46 | 83.46 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, every corner | at least 70, at most 97 | 75.59 | % | ss_cold | 75.59 | 89.76 | met on the schematic |
| Count with no photocurrent, 128-clock frame, every corner | at most 1 | 1 | counts | tt | 0 | 1 | met on the schematic |
| Count with no photocurrent, 128-clock frame, mismatch run at typical | at most 1 | 2 | counts | tt sample 1 | 0 | 2 | missed on the schematic |
| Total supply power, whole circuit on transistors, typical | at most 0.12 | 0.062972 | mW | tt | 0.062972 | 0.062972 | met on the schematic |
| Integrator loop phase margin with its feedback capacitor, the photodiode and the comparator load, extracted, every corner | at least 55 | 100.34 | deg | ss_cold | 100.34 | 112.17 | met on the schematic |
| Bias current error 20 us after the end of a 10 us supply ramp, every corner | at most 5 | 0 | % | tt | 0 | 0 | met on the schematic |
| Model, largest count error from the endpoint line, 1024-clock frame, 16 log-spaced inputs from 1 to 31 nA, every corner | at most 2 |  | counts |  |  |  | not measured |
| Model against transistors, largest count difference at 1, 4, 8, 16 and 31 nA, 128-clock frame, typical | at most 1 |  | counts |  |  |  | not measured |
| Self-checking frame counter testbench, failed checks | at most 0 |  | failures |  |  |  | not measured |
| Frame counter outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Frame counter through the stock OpenROAD flow, routing and DRC violations | at most 0 |  | violations |  |  |  | not measured |
| Frame counter, worst setup and hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Frame counter, worst setup and hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Transistors, largest count error from the endpoint line, 1024-clock frame, typical (make target) | at most 2 |  | counts |  |  |  | not measured (stretch) |
| Model, count noise at 16 nA, 1024-clock frame (estimate from .noise) | at most 0.5 |  | counts rms |  |  |  | not measured (stretch) |
| Area of the drawn core | no limit |  | um2 |  |  |  | not measured (stretch) |
| Packets delivered less counts, largest over the five frames; every counted decision must be a delivered packet | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Packets delivered less count in the dark frame | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| 10 nA frame after two 100 nA frames, difference from the steady 10 nA count | at most 1 |  | counts |  |  |  | not measured |
| Reference current of the ramped bias 20 us after the ramp; a bias stuck off reads far below 2 uA | at least 2, at most 5 | 4.843 | uA | ff_hot | 2.6898 | 4.843 | met on the schematic |
| Summing node less the cup's common-mode line, averaged over the packet run | at least -2, at most 2 | 0.30758 | mV | ss_cold | 0.04676 | 0.30758 | met on the schematic |
| Comparator decision time at 10 uV overdrive, from the clock edge to FIRE | at most 4 | 2.9812 | ns | ss_cold | 1.1635 | 2.9812 | met on the schematic |
| Smallest gap between P1 and P2 | at least 0.5 | 1.6029 | ns | ff_hot | 1.6029 | 3.4869 | met on the schematic |
| Smallest gap between DMP and CMB | at least 0.5 | 1.5933 | ns | ff_hot | 1.5933 | 3.4561 | met on the schematic |
| DMP low before P1 rises | at least 0.5 | 1.536 | ns | ff_hot | 1.536 | 3.3276 | met on the schematic |
| OVER is set after a frame at 100 nA | at least 1 |  | flag |  |  |  | not measured |
| OVER is clear after the first 10 nA frame that follows an overload | at most 0 |  | flag |  |  |  | not measured |

The drawn core, `signoff run signoff/pc_core.toml` in the same run: verdict OPEN; DRC pass (pc_core: no violation), LVS pass (pc_core: 67 devices and 21 ports match), PEX pass (pc_core: 792.9 fF and 0 resistors of wiring in build/signoff/pc_core/netlists/pc_core.spice); area 10038 um2, 793 fF of extracted wiring capacitance. Its row simulates the extracted pc_core with the other cells of its bench as schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin with the extracted pc_core, its feedback capacitor, the photodiode and the comparator load, every corner | at least 55 | 105.85 | deg | ss_cold | 105.85 | 116.22 | met on the schematic |
<!-- end of results -->

The table above and doc/block_figures.md come from the run named at its head. The whole-circuit decks
cap the time step at 0.1 ns (benches/common/simulator_options.spice): ngspice retries a rejected step
from a diverged Newton iterate, which the kit's compiled MOS model turns into NaN, and the cap lowers the
rate at which that ends a run without removing it (doc/design_notes.md). frame128 takes about an hour of
one core at each corner against the 15 minute budget, and the overload bench still stops at tt. A
sign-off run started while other simulations shared the cores (run ci3 on commit 7edf992) lost its packet
runs to the 30 minute limit, so CI needs the machine to itself. The crossings of the ranges are in
doc/crossings.md.

## Drawn core

![pc_core as drawn](doc/pc_core_layout.png)

pc_core as layout/pc_core.tcl draws it (picture made by `make plots`). From the top: the PMOS loads and
cascodes, the NMOS cascodes, the input devices, the input sinks, the switch row (the reset T-switch,
the FB and RTH switches and, straight above the cup, its four switches), then the capacitor row
(D CF CF D CUP D CF CF D, where D is a dummy unit) and the V_CM decoupling capacitor. The V_CM and PDB
replica units sit in the middle of the input device's units in each stacked row. Each transistor row
has a wiring channel below it for drains, sources and guard ring, and one above it for gates. The cup's
plates have no tracks, only a short strap and one lead each, with VSS between the leads, so the wiring
between them is 0.33 fF against the cup's 12 fF. x and VINT have their Metal4 columns among their own
leads, and the other nets join their tracks in columns on the right. doc/core_wiring.md gives the
extracted wiring of the cup's plates and of the output node, before and after the redraw. Every
whole-circuit and block row that holds pc_core simulates its extraction, and signoff/pc_core.toml
judges the core alone (DRC, LVS, the loop's phase margin and the packet per dump).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN | analog in | Photodiode cathode, the integrator's summing node |
| PDB | analog out | Photodiode anode return, held at IN's level so that the 500 Mohm shunt sees about 0 V |
| VREF | analog in | Packet reference, 0.31 V from the bench, one value at every corner |
| CLK | digital in | 10 MHz clock |
| RST_N | digital in | Asynchronous reset of the frame counter, active low |
| FRAME_SEL | digital in | 0 selects 128 clocks, 1 selects 1024 clocks, taken at the next frame |
| COUNT[9:0] | digital out | Count of the last complete frame, 0 to N - 1 |
| DONE | digital out | High for one clock when COUNT is loaded |
| OVER | digital out | The last frame fired on every counted decision (input above full scale) |

## Operation

Each clock period is 100 ns. The comparator decides at the rising edge of CLK, and a flip-flop copies
its answer into DEC about 5 ns later. DEC alone steers plate B of the cup onto the summing node (DMP) or
onto V_CM (CMB) while plate A rises from VSS to VREF (P2), so every counted decision is a delivered
packet. The frame counter samples DEC at the falling edge of CLK.

A frame is N periods (N = 128 or 1024). In the first half of period 0 the OTA is closed in unity gain
and C_f's output plate is held on VTH, so the integrator starts every frame near VTH. After a frame that
set OVER, IN is also shorted to PDB for the first few nanoseconds of period 0, so that an overload never
carries into the next frame. The short is not made in other frames, because every short moves the
photodiode's voltage by the IN-to-PDB offset and so adds that offset times 5 pF to the next frame's
charge. The decision of period 0 is not counted. The
decisions of periods 1 to N - 1 are counted, so the count runs from 0 to N - 1 and the photocharge is
integrated over (N - 1.5) periods. COUNT, DONE and OVER change at the falling edge of CLK in the last
period of a frame.

Start-up: ramp the supply and wait for the bias to settle (within 20 us of the end of a 10 us ramp at
every corner, row bias_startup), then hold RST_N low for at least one clock period and release it. The
first frame starts at the next clock period and its count is valid. The dark128 bench starts its frame
this way, from the settled operating point.

Known limit of this start (first-cut review C3, open): with only one or two clock periods of reset the
integrator has not yet closed once, so IN steps by a few millivolts at the start of the first frame and
PDB's slow return after it adds up to about 2 counts to that frame, in proportion to the PDB replica's
offset (mismatch sample 1 counted 2 in the dark). Holding RST_N low for 5 us with the clock running
removed it in that sample (runs/diagnosis-2026-12-23-c3, schematic). The benches still release RST_N
after 120 ns.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus Verilog bridge
(ivlng), xschem, Icarus Verilog, Magic (which draws the core), Python 3 and the sign-off command `signoff`, which the project relies on
for every check. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Netlists the cells, builds the counter and runs the five typical 128-clock frames, printing the counts (about 50 minutes on one core) |
| `make test` | Runs the Python tests, draws pc_core, then `signoff run` on every configuration in signoff/ |
| `make layout` | Draws pc_core with Magic (layout/pc_core.tcl) into build/layout/pc_core.gds |
| `make plots` | Redraws doc/pc_core_layout.png from that layout with KLayout |
| `scripts/readme_results.py --run NAME` | Copies the last sign-off run into runs/NAME and into the table above |

CI runs `.ci/run`, which installs the Python packages, builds everything from source, runs `make test`
and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: pc_bias, pc_core, pc_comparator, pc_phases |
| spice/ | photocounter.spice, the hand-written top level |
| layout/ | pc_core.tcl, the Magic script that draws the core |
| rtl/ | pc_frame_counter.sv |
| benches/ | ngspice testbenches, one per figure group |
| photocounter/ | Python measurements (endpoint-line linearity, frame figures) |
| signoff/ | sign-off configurations (photocounter.toml for the converter, pc_core.toml for the drawn core), the locked specification rows and the pending list |
| tests/ | pytest tests of the Python measurements; tests/faults/ holds the planted faults, patches that signoff applies to a copy |
| doc/ | design review, design notes, block figures and the picture of the drawn core |
| runs/ | records of sign-off runs named in the documents |

The design follows the cup-and-bucket converter of C. E. Crowder, "A Low-Power, Laser-Based Delta-Sigma
Modulator for the Measurement of Atmospheric Gas Composition" (Master's thesis, University of Tennessee,
2015), sections 3.2 to 3.5, ported to SG13G2 with the changes recorded in doc/design_review.rst.
