# hubphotocounter datasheet

hubphotocounter converts the current of an InGaAs photodiode, 1 nA to 31 nA, into a count over a frame
of 128 or 1024 clocks at 10 MHz. It is a first-order charge-balancing modulator on IHP SG13G2 sg13_lv
devices for a 1.08 V to 1.32 V supply and 0 C to 70 C. You place it beside the photodiode, feed it a
clock and a reference voltage, and read a 10-bit count with a one-clock DONE strobe at the end of each
frame. The count is the photocharge of the frame over the packet charge of a switched capacitor, so
it is set by a capacitor, the reference and the clock rather than by the amplifier.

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

| Block | Cell | Form |
|---|---|---|
| Bias: beta multiplier with start-up, cascode bias lines, VTH | pc_bias | xschem schematic |
| Integrator (cascoded common-source OTA, C_f of four cap_cmim units, reset T-switch) and the cup (one cap_cmim unit and its four switches), V_CM and PDB replicas | pc_core | xschem schematic, drawn in Magic (layout/pc_core.tcl) |
| Latched comparator and NAND SR latch | pc_comparator | xschem schematic |
| Non-overlapping phases, DEC flip-flop, dump and reset drivers | pc_phases | xschem schematic |
| Frame counter with the 128/1024 select | pc_frame_counter | SystemVerilog |
| Top level | photocounter | SPICE (spice/photocounter.spice) |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN | analog in | Photodiode cathode, the integrator's summing node |
| PDB | analog out | Photodiode anode return, held at IN's level so that the 500 Mohm shunt sees about 0 V |
| VREF | analog in | Packet reference, 0.298 V, one value at every corner |
| CLK | digital in | 10 MHz clock, 50 % duty cycle |
| RST_N | digital in | Asynchronous reset of the frame counter, active low |
| FRAME_SEL | digital in | 0 selects 128 clocks, 1 selects 1024 clocks, taken at the start of each frame |
| COUNT[9:0] | digital out | Count of the last complete frame, 0 to N - 1 |
| DONE | digital out | High for one clock when COUNT is loaded |
| OVER | digital out | The last frame fired on every counted decision (input above full scale) |

Connect the photodiode's cathode to IN and its anode to PDB, and nothing else to either node. PDB is
part of the integrator's loop, so a load on it changes the loop's phase margin. VREF must come from a
source of 50 ohm or less, because every clock period charges the cup from it.

## Operation

Each clock period is 100 ns. The comparator compares VINT with VTH at the rising edge of CLK, and a
flip-flop copies its answer into DEC about 5 ns later. While plate A of the cup rises from VSS to VREF
(P2), DEC steers plate B onto the summing node (a dump) or onto V_CM (idle), so the reference sees the
same load in every period and every counted decision is a delivered packet. The packet is
Q_pkt = C_cup (VREF - (V_IN - V_CM)), about 3.7 fC at the typical corner. The photocurrent raises VINT,
and each packet lowers it by Q_pkt/C_f, about 63 mV. The counter samples DEC at the falling edge of CLK.

A frame is N periods (N = 128 or 1024). In the first half of period 0, C_f's input plate leaves IN and
is cleared to V_CM while VINT is held on VTHR, about half a packet's step under VTH. The amplifier keeps
its operating point and IN floats on the photodiode meanwhile, so when the plate returns to IN the loop
holds IN where it was and every frame starts the same way. The decisions of periods 1 to N - 1 are
counted, so the count runs from 0 to N - 1, and the photocharge is integrated over N - 1 periods:

    COUNT = round(I_ph (N - 1) T / Q_pkt + offset)

The count rounds rather than truncates, because the frame starts half a packet under the threshold.
COUNT, DONE and OVER change at the falling edge of CLK in the last period of a frame. A change of
FRAME_SEL takes effect at the next frame.

VREF is 0.298 V. It sets Q_pkt, and it was chosen once, from the packet on the extracted core at the
typical corner, so that 31 nA fills 84 % of the counted decisions there: the middle of 83 % to 86 %,
with room for the capacitor corners, which move the packet by about 10 % either way, inside 70 % to
97 %. The same value serves every corner, because the packet's spread comes from the capacitors and the
count must not depend on a trim.

### Start-up

1. Ramp the supply. The bias settles within 20 us of the end of a 10 us ramp at every corner.
2. Run the clock, hold RST_N low for at least one clock period, and release it.
3. The counter then settles the integrator for 20 clock periods: 4 with the amplifier in unity gain,
   which give IN its level, 2 that clear C_f, and 14 in which the loop runs uncounted while PDB returns.
   The first frame begins at the next rising clock edge and takes its length from FRAME_SEL at that
   moment.
4. DONE first rises 20 + N clock periods after RST_N rises. That first count is valid. No DONE comes
   before the first whole frame.

### Input offset

The count at zero input is the offset of the endpoint line through the five 128-clock frames (1, 4, 8,
16 and 31 nA) at 0 nA, row zero_input_offset, at most 1 count in magnitude: +0.57 count at tt, -0.17 at
ss_cold and +0.20 at ff_hot (run signoff-2026-12-25-ci2, extracted core), and +0.20, +0.23 and -0.13 at
the crossings ff_hot_lowv, ss_bcs and ff_wcs (run crossings-2026-12-25, extracted core). Each frame starts
about half a packet under VTH (0.37 to 0.54 packet over the corners, row frame_start_level), so the count
rounds the photocharge to whole packets, and the dark count is 0.

The input offset current is the current that the converter itself puts on IN. The dark frame measures
it from VINT's drift over 12 us of a frame with no photocurrent, through C_f (dark128's offset_current_pa;
a positive current flows out of IN, as the photocurrent does, and adds counts): +2.7 pA at tt, +13.1 pA at
ss_cold and -20.4 pA at ff_hot (run signoff-2026-12-25-ci2), +2.5 pA to +9.3 pA over ten mismatch samples
at tt, and +5.7, +2.1 and -21.8 pA at the crossings. 21 pA is 0.07 count of a 128-clock frame and 0.6 count
of a 1024-clock frame at 3.7 fC a packet.

A dark reading cannot calibrate the offset: the count cannot go below 0, so a negative offset reads 0 in
the dark just as no offset does, and so does any input smaller than the offset. Calibrate with two known
inputs inside the range instead, for instance about 2 nA and about 25 nA from a calibrated current
source in place of the photodiode at test, or two known optical powers on the photodiode. The line
through the two counts gives the gain (counts per nA) and the offset. Both move with supply and
temperature (the tables above span the corners), so calibrate at the operating point, for each frame
length in use.

### Overload

An input above full scale makes the comparator fire on every counted decision. The count then reads
N - 1 and OVER is set. After a frame that set OVER the counter holds 8 recovery clocks before the next
frame, so that frame starts 0.8 us later than it otherwise would: in the first two IN is shorted to PDB
and the amplifier is closed in unity gain, which takes IN back from the overload, and in the rest C_f is
cleared and the loop runs uncounted. The first frame after two 100 nA frames then reads its steady count
(row overload_recovery).

## Electrical characteristics

The table is signoff's table of the run named at its head, with the rows whose bench simulates the
drawn pc_core marked 'on the extracted core'. Rows of the model say so in their first word.

<!-- characteristics: written by scripts/readme_results.py -->
Run `signoff-2026-12-25-ci3` (commit a0e7109), verdict FAIL.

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
<!-- end of characteristics -->

Full scale at 31 nA fills 84.25 % of the counted decisions at tt, 77.17 % at ss_cold and 92.91 % at
ff_hot (run signoff-2026-12-25-ci2, extracted core), and 92.91 %, 92.13 % and 76.38 % at the crossings
ff_hot_lowv, ss_bcs and ff_wcs (run crossings-2026-12-25), so the loop keeps at least 4 points of margin
inside 70 % to 97 % with the packet's spread over the capacitor corners; the least margin is at ff_hot and
ff_hot_lowv, 0.09 point inside 93 %. The count noise is an
estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model
adds shot noise, the cup's kT/C noise and the OTA's noise from .noise of the blocks.

## Transfer curve

![128-clock transfer curve and endpoint error](transfer_128.png)

Counts of the five 128-clock frames at each corner, transistors with the extracted core and the model,
and their error from the endpoint line (scripts/plots.py, from the run named in the title).

![1024-clock model transfer curve and endpoint error](transfer_1024.png)

The model's 1024-clock frame at 16 log-spaced inputs from 1 nA to 31 nA at every corner.

## Layout

![pc_core as drawn](pc_core_layout.png)

pc_core is drawn in Magic by layout/pc_core.tcl. The capacitors are one row of equal cap_cmim units with
dummies (D CF CF D CUP D CF CF D), so C_f and the cup share their centroid, and the V_CM and PDB replica
units sit among the input device's units. The rest of the IP (bias, comparator, phases) is not drawn.

## Power and area

Supply power is given by the power row above (whole circuit on transistors at tt, with the frame counter
as RTL, so the counter's own logic power is not included). The area of the drawn core is in the same
table. The flow's area of the frame counter is printed by its flow bench (logic_flow).

## Open items

Everything not met or not built is listed, with its best figure and reason, in signoff/pending, which
CI prints after every run. The README's results table names the same run as this datasheet.
