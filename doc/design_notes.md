# Design notes

Each entry is a failure met while the converter was designed, with its cause and the fix. Figures come
from schematic simulations at the corner named; the run is named where a document quotes it.

## Bias (pc_bias)

- Mirrors ratioed by width did not copy the reference current. In weak inversion the sg13_lv NMOS
  current does not scale with width (10 um gave 0.28 of 20 um). Every mirror and replica now uses whole
  units of one W/L.
- The VCP branch, fed from a sink mirrored off the multiplier, read 26% to 37% high because its drain
  sat at another voltage than the reference device's. It now copies the VCN branch through a
  degenerated cascode.
- The start-up sense device was too weak at 1u/1u, so at ss_cold the start-up stayed half on. It is
  2u/1u, and the pull-up current was cut to about 10 nA.
- PMOS-only decoupling of VTH leaked about 20 nA at ff_hot and lifted VTH to 0.6105 V. The decoupling
  is now split between PMOS and NMOS capacitors (0.6030 V).
- A PMOS gate capacitor on VBP is depleted during the supply ramp, so VBP is decoupled by a MIM
  capacitor.
- I_REF is 1.36 times its typical value at ff_hot, so the typical value is set to 3.56 uA to keep ff_hot
  under 5 uA.
- With its start-up removed, this multiplier still starts in these models, because leakage of the wide
  M2 devices gives a loop gain above one at zero current. The start-up bench was shown to catch a stuck
  bias only with a bleed resistor added to force a zero-current state (run in a scratch copy).

## Comparator (pc_comparator)

- A plain StrongARM kicked about 3.5 fC back into VINT, which moved the input by 77 mV to 96 mV and
  flipped 1 mV decisions. A static preamplifier now sits in front of the latch.
- Driving the NAND latch straight from the latch outputs gave state-dependent hysteresis. Equal
  inverters now buffer both outputs.
- A StrongARM behind the preamplifier (0.48 V common mode at ss_cold) took 2.8 ns at 1 mV. The latch is
  a double-tail stage.
- Minimum-size latch devices and a 1 um2 input pair gave an offset sigma near 4.5 mV to 4.8 mV. They
  were enlarged. A 40-sample mismatch run at tt gives sigma = 4.15 mV against the 5 mV budget.
- The preamplifier's diode-loaded outputs (amp_n, amp_p) are kicked 116 mV (tt) to 294 mV (ff_hot)
  above VDD when the second stage resets (comparator bench, signoff sim, schematic). Not repaired yet.

## Phases (pc_phases)

- CMB = P1 or (P2 and not DEC) dropped for about 1 ns in each non-overlap gap when DEC was 0. CMB is
  built as P1 or not DEC, which is the same in both phases and stays high through the gaps.
- The long-L delay stages (L = 1 um to 3.2 um, minimum width) lifted their outputs up to 0.44 V above
  VDD at ff_hot through their gate-drain capacitance at each clock edge, and their delays moved with
  every corner. Each stage is now L = 0.5 um and drives a MIM capacitor that sets its delay (3.5 um to
  8.5 um square). The block's own nodes now stay within 112 mV of the rails at every corner (phases
  bench, signoff sim, schematic, commit 97b5678); the kit flip-flop's internal stack nodes still reach
  about 0.22 V outside the rails, which is the kit cell's own behaviour.
- After two frames at 100 nA the first 10 nA frame read 39 against 34 (overload, tt, run
  signoff-2026-12-23-ci). Worked out from the sizes, not yet seen in a waveform: the 4 um start switch
  has a time constant of about 2 ns with the 5.1 pF photodiode and the start pulse lasted about 10 ns,
  so e^-5 of the 2.5 pC that the overload leaves on the photodiode, about 5 packets, stayed. The switch
  is now 8 um and the pulse, set by larger MIM loads, lasts 13 ns to 28 ns over the corners (phases
  bench), still inside the 50 ns reset.

## Whole circuit

- frame128 sampled its last frame after the end of the transient, because the frame starts are offset
  by the 100 ns reset period. The transient now runs to 64.1 us.
- The whole circuit stopped with 'timestep too small' under the trapezoidal method. The decks use
  method=gear.
- With IN shorted to PDB at the start of every frame, the dark count of the mismatch run reached 6. Each
  short moves the photodiode's voltage by the IN-to-PDB offset (a few mV under mismatch), and the slow
  return of PDB after the reset puts that offset times 5 pF onto the summing node, about 7 packets for
  5 mV. The short is now gated by OVER at the top level, so it happens only in the frame after an
  overload.
- The frame counter advanced twice per clock. Its input bridges had a band between their 0 and 1
  thresholds that reads X, and Verilog takes 1 to X to 0 as two falling edges, so every frame closed
  after 64 periods. The bridges now have one threshold at VDD/2.
- The whole circuit still stopped with 'timestep too small' under method=gear, always as a long-L delay
  stage in pc_phases switched (the weak stage's output overshot VDD by 0.18 V). A 5 fF wire load on each
  delay-stage node cleared it; the phase gaps grew from about 1 ns to 1.4 ns to 2.4 ns.
- frame128 read 127 counts in its first frame, at 1 nA. Its photocurrent was on in the operating point,
  where it can only flow through the 500 Mohm shunt, so the run started with 0.5 V across the
  photodiode. frame128 and overload now start the current at 10 ns.
- Even with the wire loads, whole-circuit transients stopped with 'timestep too small' a few
  microseconds in, always within 2 ns of a clock edge, where the comparator regenerates and a long-L
  delay stage of pc_phases overshoots VDD by up to 0.35 V through its gate-drain capacitance. Looser
  tolerances, cshunt, rshunt and gmin each made it fail sooner or later. Capping the time step at
  0.2 ns let the 6 us reproducer finish, so the whole-circuit decks use it; a frame128 run then takes
  about half an hour on one core, over the 15 minute budget.
- With the 0.2 ns cap the whole-circuit runs of the first sign-off run still stopped: frame128 at 5.0 us
  (ff_hot), 46.1 us (tt) and 48.0 us (ss_cold), packet at 21.8 us (tt) and 13.5 us (ff_hot), each within
  2 ns after a rising clock edge. This is not solved yet. Three 6 us reproducers at ff_hot ran clean
  that had stopped at 5.0 us: one with the frame counter and its bridges removed, one with a kit buffer
  between CLK and the counter's clock bridge, and one with 1 ps bridge delays. The packet bench has no
  bridge and still stops, so the bridges are at most part of the cause. The next step is to find the
  node that fails, with every node saved around one reproducer's stop.
- The packet bench's control section called min() with three arguments, which ngspice rejects, so its
  ss_cold run (0.31 mV, 4.10 fC) was voided after the simulation had finished. It now nests two calls.
- The packet bench held the frame reset low from the start, so its operating point had the integrator
  open and VINT at 1.01 V, which gmin and source stepping could not solve, and ngspice fell back to a
  transient operating point. The bench now raises FRST for the first two periods through a kit buffer,
  as the counter does after reset, so the operating point is that of a frame start with the OTA in unity
  gain.

## Dark count of a mismatch sample (first-cut review C3)

- Mismatch sample 1 counted 2 in the dark frame. The shunt (2 pA per mV of PDB - IN) is far too small
  to make a count. The cause is the start of the first frame: the decks release RST_N 120 ns after the
  operating point, and the integrator has not closed in unity gain before then (the counter's FRST goes
  high at the first falling clock edge inside the reset, and RUG is FRST and CLK), so VINT sits near the
  supply and IN about 4 mV to 5 mV off its servo value. In period 0 IN steps to its servo value; the
  photodiode's 5 pF couples the step onto PDB, and PDB's replica driver returns it over several hundred
  nanoseconds, after period 0, so 5.1 pF times that return (about 5.7 fC in sample 1) is integrated and
  counted. Its size follows the replica offset, which is why the count followed PDB - IN. With RST_N
  held 5.02 us the same sample counted 0 (runs/diagnosis-2026-12-23-c3, copies of the sign-off deck at
  tt, schematic). Fixed in the counter: after RST_N rises it holds FRST for 8 clocks, so the integrator
  closes in unity gain eight times before the first frame begins. Sample 1 with 4, 8 and 16 settling
  clocks (scratch copies of dark128 at tt, schematic) integrated 0.443, 0.4225 and 0.4214 packets in its
  frame and counted 0 each time, so 4 clocks still add 0.02 packet and 8 under 0.001. The ten samples
  with 8 clocks count 0 (`signoff sim ... dark128 --corner tt --samples 10`, schematic).

## The 'timestep too small' stop

Every whole-circuit transient, and the packet bench, stopped with 'timestep too small' within about 1 ns
after a clock edge, once every 5 us to 64 us of simulated time. The first table was run in the first
session on the C1 repair, on copies of the decks that signoff wrote (frame128 at ff_hot, which stops at
5.00085 us after three minutes, and packet at tt, which stops at 21.8001 us after ten), each change alone:

| Change | frame128, ff_hot | packet, tt |
|---|---|---|
| none | stops at 5.00085 us | stops at 21.8001 us (node xbias.vn named) |
| rppd and rhigh replaced by plain resistors of the same value | stops at 41.6 us | stops at 29.4 us |
| cap_cmim replaced by plain capacitors of the same value | stops at 63.8 us | stops at 23.8 us |
| pc_bias replaced by fixed sources at its output voltages | stops at 30.7 us | stops at 6.80 us (node xclock.net1 named) |
| delay stages of pc_phases at L = 0.5 um with MIM loads (no overshoot) | stops at 40.1 us | not run |
| KLU in place of the default sparse solver | stops at 46.8 us | stops at 29.7 us |
| itl4 = 100 (ten times the Newton iterations per step) | stops at 5.00085 us, as with none | stops at 21.8001 us, as with none |
| clock from a sine through two kit buffers, so no source breakpoint | stops at 1.90 us | stops at 10.25 us |

### Cause

The second session found the mechanism, in the runs recorded in runs/diagnosis-2026-12-23-c1 (outside CI,
frame128 at ff_hot and at tt, schematic). Three instruments were used: libngspice's step callback, which
reports every attempted step; ngspice's `ngdebug` flag, which reports a NaN node; and a diagnostic wrapper
around the kit's compiled PSP and r3_cmc models (kept outside the project) that reports every model
evaluation whose result is not finite, and the largest node move of each Newton iteration.

1. At 5.000853635 us (ff_hot) the truncation-error control proposes a step of 0.198 ns while the
   comparator's latch is about to regenerate (VINT 15 mV under VTH). Newton does not converge in that
   step: in its third iteration the latch nodes (out_a, out_b and the inverters behind them) move by
   0.9 V, in its sixth by 4 V, and the swing spreads to pc_phases and pc_bias until node voltages of
   10^8 V are reached, where the kit's PSP model returns NaN. A latch's positive feedback cancels the
   capacitive term a0*C/h of its Jacobian when the step h is close to a0 times its regeneration time
   constant (tens of picoseconds here), so a latch that switches inside a long step makes Newton take
   huge steps. In a copy of the tt deck with 5 ns steps allowed outside the clock edges the same
   happened to the kit flip-flop of pc_phases, clocked by the slow edge of the delay chain inside a
   1.04 ns step (21.2582 us).
2. ngspice then cuts the step by 8 and tries again, but every retry starts Newton from the last iterate
   of the failed attempt, which is NaN: ngspice's own device models predict their operating point from
   the accepted time points, while a compiled (OSDI) model takes the last iterate, and the PSP model has
   no voltage limiting. Every retry fails down to the minimum step, 2.5e-22 s, and the run stops with
   'cause unrecorded', because a NaN node records no trouble node. The wrapper shows NaN at the inputs
   of every model evaluation of every retry, and no non-finite result from a finite operating point.
3. So the stop is not one element but any latch that switches inside a step much longer than its
   regeneration time constant, turned fatal by the simulator's retry. Any change to the circuit, the
   options or the solver changes the step sequence and moves the stop, as the table shows. It also
   explains two older observations: a restart from saved node voltages starts Newton from finite
   values and runs through, and itl4 = 100 changes nothing because ngspice 45 raises the transient
   iteration limit to at least 100 anyway.

Copies of the decks run to find a remedy (same run record): windows of breakpoints every 50 ps or 100 ps
for 3 ns or 2 ns after each clock edge with steps up to 5 ns outside them (tt stops at 6.96 us and
21.26 us, ff_hot at 37.5 us and 46.8 us); the XSPICE truncation tolerance raised back to ngspice's
default with `set xtrtol=7` (tt stops at 0.056 us); reltol = 1e-4 with the 0.2 ns cap, and the first
cut's reltol with a 0.1 ns cap.

### Remedy in the decks

The repair that would remove the cause lies in the tools (a retry from the last accepted solution, or
voltage limiting in the compiled model), which the project does not change; it stays open in
signoff/pending as a 'tool:' item. What the decks can do is keep every switching event inside steps
short enough that Newton does not diverge.

- A cap of 0.1 ns on every step lowered the rate of the stop without removing it: frame128 with its
  photocurrent held at 8 nA from 10 ns still stopped at 4.00114 us at tt, and the cap spent about 80 % of
  its points where nothing switches (frame128 took 58 to 60 minutes of one core).
- The decks now include benches/common/step_control.spice: a dummy PWL source, repeated every clock
  period, whose corners ngspice must step onto. After each corner ngspice starts at a tenth of the gap
  to the next and at most doubles the step, so the steps stay under about half the corner spacing. The
  corners are 80 ps to 200 ps apart through the comparator's slowest decision at each corner (at or under
  about half its regeneration time constant), wider through the DEC capture and P2, and 1 ns apart
  after the falling edge. Outside them the error control takes the step up to a 2 ns cap. ngspice 45 was
  seen to step exactly onto the corners of the tenth repeated period.
- With the grid, frame128 at tt, ss_cold and ff_hot, overload and dark128 at tt, and 128-clock frames
  with steady inputs of 0.27, 8 and 31 nA at tt all ran to the end (runs/steady-2026-12-24, schematic).
  One 16 nA frame gave the same count with the grid (56,294 points, 200 s) and with the 0.1 ns cap
  (143,957 points, 525 s), with VINT at the frame end 4.3 mV apart, about 6 % of a packet's step.
- Looser tolerances (vntol 1e-5, abstol 1e-11) and a 5 ns cap saved under 8 % of the iterations and
  were left out.

## Simulation cost

- pc_phases held 146 of the converter's 324 MOSFETs, mostly the kit's standard cells. It now has 92: one
  clock buffer drives CK and the phase logic, the DEC capture delay and each reset-switch delay is a
  single stage timed by a MIM load with unequal pull-up and pull-down, the kit flip-flop (34 devices) is
  an 18-transistor static transmission-gate flip-flop without reset, and P1, P2, DMP and CMB come from
  three delayed copies of the capture clock. The counter's output bridge drives COUNT and DONE directly
  (they feed no analog block), which removed 11 kit buffers. FRST and OVER keep their kit gates. The
  converter has 226 MOSFETs.
- After the falling edge four separate switching groups took about 44 % of a run at twice the Newton
  iterations per point. P1 and CMB now return on the same edge.
- The first 0.5 us of a run costs about ten clock periods' worth of iterations, so short probes
  overstate the cost per period.
- frame128 takes 17.9 to 18.7 minutes of one core at each corner (schematic, runs/steady-2026-12-24).
- P2 now starts about 4 ns earlier, which moved the 16 nA count of frame128 at tt from 54 to 55 (the
  same count with the grid and with the 0.1 ns cap).
- The frame start of the bottom-of-range issue roughly doubled the cost: run signoff-2026-12-25-ci1's
  simulations add up to 456 core-minutes against 238 in run signoff-2026-12-24-ci5, and its spec check
  took 62 minutes on 8 cores. The converter has about 19 % more devices (C_f's input-plate switches,
  the detach logic, VTHR's tap and decoupling), every whole-circuit frame waits 20 settling clocks
  instead of 8, the frame_start bench adds 13 runs, and eight runs share the 8 cores: frame128 took 22 to
  25 minutes a run at the crossings with six runs at a time and 37 in CI. The row stays in
  signoff/pending (simulation_cost).

## Layout (pc_core)

The core is drawn by layout/pc_core.tcl with Magic's generators for the kit's sg13_lv MOS and
cap_cmim devices. Each figure below comes from `signoff run signoff/pc_core.toml` or `signoff sim` on
2026-12-23, on the extracted core, or from the kit's KLayout deck run by hand on trial cells.

- The generator's own terminal vias (viasrc, viadrn, viagate) left Metal2 pads closer than 0.21 um
  to each other (M2.b) and below the Metal2 minimum area (M2.d). They are turned off; the script draws
  one Via1 on each source, drain, gate contact and guard ring, and the wires start from those.
- A guard ring with a gate contact at the top only put pSD within 0.3 um of the NMOS gate's bottom
  end (pSD.j) and left the PMOS gate short of its 0.3 um pSD enclosure (pSD.i). Every device now has
  gate contacts at both ends, which moves the ring away from the gate ends.
- A lone gate contact of a single-finger device is 0.26 um by 0.16 um of Metal1, under the minimum area
  (M1.d). The script widens both contacts' Metal1 to 0.57 um along the contact row.
- The kit's via procedures read the box size in Magic's current units, which a generator call changes,
  so every via was refused ("Via1 width must be at least 0.2um"). The script paints its own vias.
- Extracted wire capacitance is far above the schematic's estimates: IN carries 121 fF (estimate
  10 fF), VINT 85 fF (5 fF), x 72 fF (3 fF), pa and pb 31 fF and 30 fF (2 fF each), mostly the long
  Metal3 tracks and Metal4 columns of the channel wiring. IN's 121 fF is small beside the photodiode's
  5 pF. IN to x (14 fF) adds to C_f (four units of about 14 fF), which shrinks the integrator's step per
  packet but not the packet. pb's 30 fF is charged to V_CM and dumped onto IN, which moves 30 fF times
  V_IN - V_CM (0.16 mV at tt), about 0.005 fC per packet against 3.7 fC. Clock lines couple at most
  0.15 fF into IN (from PDS), and each edge's charge is returned by the opposite edge. The loop's phase
  margin on the extracted core with schematic bias and comparator is 111.7 deg at tt, 105.9 deg at
  ss_cold and 116.2 deg at ff_hot (signoff run). The whole-circuit benches have not yet been run on the extraction.
- The first drawing ran the tracks VSS, IN, x, pb and pa side by side through the capacitor channel and
  put the pa and pb Metal4 columns next to each other. The extraction gave 11.55 fF between pa and pb,
  in parallel with the 12.05 fF cup, and 8.74 fF from pb to x, so the packet grew from 3.6 fC to 6.7 fC
  at tt (core_packet, extracted, layout of commit dc84658), and the fill at 31 nA would have fallen to
  about half. The note above reasoned only about each plate's capacitance to ground and missed the
  coupling between the plates, and no row saw it because the drawn core's one row was the AC loop,
  where the plates stand still. The four cup switches now sit in a row of their own straight above the
  cup, each plate's two drains are joined by a short Metal3 strap, and one Metal4 lead runs from each
  strap to its plate, with a VSS line between the two leads. The capacitor row is D CF CF D CUP D CF CF
  D. pa to pb is 0.33 fF and pb to x 0.03 fF (doc/core_wiring.md), and the packet on the extracted core
  is 3.85 fC at tt, 4.28 fC at ss_cold and 3.41 fC at ff_hot (`signoff run signoff/pc_core.toml`,
  core_packet row, held to 3.2 fC to 4.4 fC).
- The first redraw still left 0.64 fF between pa and pb (the two Metal4 leads 1.49 um apart) and
  0.89 fF from pb to IN through the neighbouring C_f units. pb's lead moved left, a VSS shield went
  between the leads, and a dummy unit now stands on each side of the cup.
- After that redraw the x and vcm_top tracks ended up adjacent (13.6 fF) and IN to x was 13 fF. The x
  track now runs between two VSS tracks, which took IN to x down to 2.3 fF.
- The first core_packet bench took its ramps while PDB's replica driver was still returning from the
  reset and from the dumps, and the photodiode carries that return onto IN. The bench uses 6 nA, takes
  its ramps from periods 6 to 9 and 16 to 19, and balances charge over ten periods.
- With the cup mended, the extracted core still halved the loop's crossover (4.5 MHz against 10.1 MHz
  on the schematic at tt, core_loop) and raised the packet's residue at the next decision from 3.2 % to
  7.8 % (converter's packet bench at tt). Every net had its Metal4 column on the right edge, so the x and
  VINT tracks ran 35 um to 85 um to reach it and carried 67 fF and 83 fF. The FB and RTH switches now sit
  beside the reset T-switch above C_f, x and VINT have their columns among their own leads, and a rule
  list keeps IN, PDB, x and VINT off vcm and vcm_top (with VSS shield tracks where a channel has nothing
  else to put between them). x carries 15 fF and VINT 29 fF, and the crossover is 7.6 MHz at tt
  (doc/core_wiring.md, `signoff run signoff/pc_core.toml`).
- The same ordering took IN to vcm from 22.1 fF to 3.2 fF and x to vcm_top from 9.5 fF to none. IN to
  PDB rose from 7 fF to 23 fF, which sits in parallel with the photodiode's 5 pF.
- When the RTH switches moved from VTH to VTHR, VTH reached no device of the core any more, and LVS
  stopped at "the port VTH has no label on a drawn shape of the top cell". A labelled Metal3 stub got
  LVS through, but a port that reaches nothing has no place in the cell, so VTH was taken out of
  pc_core's ports. The core is 1.12 um taller than before for the two gate tracks of YIN and YCM.

## Frame start

- With the unity-gain reset, VINT did not start a frame at VTH. During the reset the OTA is in unity
  gain, so VINT sits at IN's level (0.207 V at ff_hot, 0.274 V at tt), where the NMOS cascode stack is
  squeezed. When FB closed, the input devices' drain rose by 14 mV (tt) to 67 mV (ff_hot), IN settled
  0.3 mV to 1.2 mV lower, and that charge, through the photodiode's 5 pF and the input gates'
  gate-drain capacitance, was taken from C_f. VINT started 63 mV under VTH at tt and 290 mV under it at
  ff_hot (scratch copies of the model's frame_start deck with the inner nodes written out, schematic,
  2026-12-25). A copy with the photodiode's bottom plate on a stiff source read the same (62 mV and
  290 mV), so PDB was not the cause. At ff_hot every input under about 0.7 nA read as dark.
- Any reset that ends with IN at another level than the integrating loop holds it at moves that level
  difference times 5 pF onto C_f, and 0.18 mV of it is a quarter of a packet. So only the integrating
  loop itself can set IN's level for the frame, and the reset must not disturb it. The frame start now
  detaches C_f's input plate (y) from IN instead: y goes to V_CM while RTH holds VINT on VTHR, half a
  packet's step under VTH, so C_f is left holding V_CM - VTHR. IN floats on the photodiode meanwhile
  and the OTA keeps its integrate bias. When y returns to IN the loop holds IN where it was, so VINT
  starts at VTHR + (V_IN - V_CM). The photocharge of the detach stays on the photodiode and reaches C_f
  at the reattach, so the frame integrates over (N - 1) periods.
- The first version read VINT 5 ns before the first counted decision, but VINT was still rising there
  by about 6 mV (tt) as PDB returned from the detach, over about 300 ns. The frame_start bench reads it
  six periods into the frame. The packet's step in the same bench came out 40 % low from a single dump,
  because the charge that lifts VINT over VTH was still settling when the dump came. The bench now runs
  twice, the second time with VREF at 0 V, and takes the step from the difference of the two runs.
- With 8 settling clocks after RST_N (4 restore, 4 detach) the first frame started up to 17 mV higher
  than later frames in a ten-sample mismatch run at tt. The restore periods leave IN and PDB a few
  millivolts off, PDB returns over about a microsecond, and a detach in every period shifts PDB's
  average by 0.04 mV (0.2 fC). The first detach after a restore period also pulls VTHR down by 13 mV at
  ff_hot, because VINT jumps from IN's level to VTHR. The counter now clears C_f twice after the restore
  periods and then runs the loop uncounted for 14 periods, and the first frame starts within 3 mV of
  the second (scratch copies of the frame_start bench with two frames, extracted core, ten samples).
- VTHR is a tap of the VTH divider, so the half step follows VDD (VTH - 0.025 VDD). VINT starts 0.46
  packet under VTH at tt, 0.41 at ss_cold and 0.60 at ff_hot, where VDD is highest and the dark input
  current pulls VINT down by another 7 mV in the first periods (frame_start bench, extracted core,
  commit 62cf4e2). The first choice of 0.031 VDD put ff_hot at 0.73 packet.
- The photodiode's own slow return (PDB) still moves a few millivolts of VINT after each frame start,
  and the residue of the packets (below) shows the same return. Both are the same in every frame.

## Operating point at the crossings

- In the ten-sample dark run at ss with bcs passives (ss_bcs) on commit 62cf4e2, before RUG's change
  below, the operating point of samples 2 and 10 failed (in run crossings-2026-12-25, samples 2 and 9): dynamic and true gmin stepping and source stepping failed, and the transient operating point
  that ngspice falls back on ended in NaN on every node, the mechanism of the 'timestep too small'
  stop above. A deck with the operating point alone failed the same way in one of ten samples on the
  circuit of commit b95d5e0 (sample 6), so the weakness is older than the frame start. In the operating
  point the counter's outputs read 0, so the integrator sits open, with IN tied to PDB only by the
  500 Mohm shunt and VINT near the rail.
- Tried on that deck, ten samples each: more gmin and source steps (every sample failed), gmin 1e-10
  (one failed), noopiter (two), itl1 and itl6 of 500 (four), KLU (three), FRST and RESTORE high in the
  operating point through an inverting bridge (five), a .nodeset of the bias lines (three), node shunts
  of 1e13 ohm (one) and 1e14 ohm (one), and gmin 1e-11 with 1e13 ohm shunts (two of 50 over five
  corners). Node shunts of 1e12 ohm made all ten converge, but they added about 14 pA to the input
  current that dark128 reads at ss_bcs (15.9 pA against 2.1 pA), because every internal node of the
  devices on IN gets one, so they were left out. The two samples stay a listed miss (signoff/pending);
  with the shunts all ten counted 0 in the dark.
- RUG now holds the unity gain through every restore period, once FB has opened, instead of only while
  CLK is high. The OTA no longer sits open in the second half of a restore period, and after an
  overload IN is held for two and a half periods after the IN-to-PDB short, where the trace above saw
  PDB still returning.

- In run signoff-2026-12-25-ci1 the frame_start bench found no operating point at ss_cold in its second
  run, which had the reference at 0 V throughout so that the dump at 2.8 us carried no packet; the same
  deck in the model_sweep bench failed the same way. An operating point alone with the reference at 0 V
  needed source stepping after both gmin steppings failed, while with 0.298 V it converged at once, and
  a `reset` before the second run did not help. The second run now keeps the reference at 0.298 V but
  over the P2 of that one dump (2760 ns to 2870 ns), so both runs share their operating point and every
  period but the dump that is measured. The step is 61.3 mV at tt (was 56 to 59 mV with the reference at
  0 V throughout, whose idle periods moved no charge from V_CM), closer to the packet bench's 63.4 mV,
  and the start level 0.42 packet at tt and 0.37 at ss_cold (signoff sim, extracted core).

- In run signoff-2026-12-25-ci2 the model_sweep bench's packet deck found no operating point at ss_cold
  (the packet bench of the sign-off, a different deck of the same circuit, found one). A copy of the deck
  shortened to 20 ns failed the same way; vntol of 10 uV or 1 Tohm node shunts (rshunt) made it converge,
  and an operating point at 10 uV followed by the transient at 1 uV did not help the dark samples above.
  The model's packet deck now carries the shunts: it integrates 12 nA, so the shunts' 14 pA at the most
  move the packet by about 0.1 %. The frame and dark benches stay without them.
- In run signoff-2026-12-25-ci3 every row passed, but with the planted cup fault the model_sweep
  bench's frame_start deck found no operating point at ss_cold, so the fault's row had no value there
  and signoff counted it as an error rather than a catch, though the faulted INL read 100 counts at tt
  and 187 at ff_hot. The fault stands in signoff/pending until the frame_start deck's operating point is
  made robust the same way and the fault run again.

## Overload recovery

- With the unity-gain reset, the first 10 nA frame after two 100 nA frames read 32 against a steady 30
  at ss_cold and 34 against 33 at tt. Traced from the waveforms of a copy of the overload bench
  (schematic, 2026-12-25): the IN-to-PDB short worked (IN - PDB went from -133 mV to 0.3 mV in 10 ns),
  but the unity-gain reset joined IN to a VINT still at the rail, so IN and PDB rose together to
  347 mV (333 mV steady) before the short opened. The OTA then took IN back to 337 mV, while PDB,
  returned only by its replica, was still at 339 mV when the reset opened. PDB's return over the next
  microsecond pushed 5 pF times IN - PDB through C_f: 7.8 fC in the first 10 nA frame against -1.3 fC
  in the steady one, 2.2 packets. At tt the same gave 3.8 fC, one packet.
- After a frame that sets OVER the counter now holds 8 recovery clocks (2 restore periods with the
  short, 2 clears of C_f, 4 periods of the running loop) before the next frame, which starts with the
  frame start above and no longer sees how the restore left IN. The recovery frame reads the steady
  count at tt and ss_cold (overload bench, schematic and extracted core).

## Packet residue

- The packet bench puts 3.7 % (tt) to 4.1 % (ff_hot) of a packet at the next decision. A copy with the
  photodiode's bottom plate on a stiff source at PDB's level read 4.3 % at tt, not less: with the full
  5 pF on IN the loop settles as one exponential of about 33 ns. In the converter it settles in about
  10 ns and then has a slow tail, the photodiode's charge that PDB's replica returns over several
  periods, which is 73 % of the residue at tt (0.10 fC of 0.14 fC). So the residue is set by the
  photodiode's capacitance and PDB's return, not by gm1. It delays charge and loses none, and the loop
  model carries it.
- The same scratch runs showed that P2 falls about 0.1 ns before DMP opens, so the charge that MA2's
  channel leaves on plate A (about 0.27 fC, 7 % of a packet) passes to IN through the closed dump
  switch. It is the same in every dump and is part of the measured packet. Delaying P2 by 0.15 ns gave
  4.09 fC against 3.82 fC at tt (schematic). The order of P2 and DMP goes with the redesign of
  pc_phases, which is drawn next.

## Frame counter and frame reading

- The counter loaded FRAME_SEL only when a frame closed and reset the length to 128 clocks, so the
  first frame after a reset was 128 clocks whatever FRAME_SEL said, and its count read as a 1024-clock
  count 8 times too low. The length is now taken at the start of each frame, the first one after the
  settling clocks included (tests/test_frame_counter.py, which fails on the old counter).
- The rows dump_count_match and dark_dump_count_match counted rising edges of DMP, which comes from the
  same DEC flip-flop that the counter counts, so they agreed by construction and passed with the dump
  switch open. The frame reader now takes, over each DMP pulse, the change of the cup's plate voltage
  difference over VREF, which is the charge through the dump switch in packets, and counts a pulse only
  above half a packet.
- Plate A starts to rise a gate delay before DMP does, so a reading taken at DMP's own edge gave 0.74 to
  0.76 packet for a full packet. The plates are read 1 ns before DMP rises, which gives 0.96 to 0.98.
- The reader's pulse total, a mean times a length, came out 1.4e-14 short of 107, so its loop skipped
  the last pulse of a run. The total is rounded.
- ngspice refuses to index a vector of one element ("indexing a scalar"), so the per-frame packet vector
  has one spare element.
- Icarus 13's $isunknown on a concatenation reported known values as unknown, so the reset test uses a
  reduction XOR compared with 1'bx.

## Frame counter through the flow

- The frame counter goes through the kit's stock OpenROAD flow (flow/run_flow.py, platform ihp-sg13g2,
  10 MHz, CORNERS slow fast, a 5 % derate in the SDC). The first run stopped at the power grid
  (PDN-0351), because a core margin of 4 um cannot hold the power ring, so the margin is 20 um.
- Timing is read on the routed database, extracted with the kit's RC rules, with one corner loaded at a
  time. The worst slack is the fast corner's hold slack, 0.12 ns, which is close to the flow's own hold
  margin of 0.1 ns (`signoff sim signoff/photocounter.toml logic_flow`, about two minutes).
- The inputs and outputs get 20 ns budgets (20 % of the period), because DEC arrives a few nanoseconds
  after the rising edge and the outputs feed logic elsewhere on the chip. The budgets are against the
  ideal clock edge; the tree latency, well under 1 ns, is not counted into them.

## Loop model

The loop model (model/loop.py) steps a frame one clock period at a time. The integrator starts each frame
with the charge that the frame-start offset leaves on C_f. Photocurrent, switch leakage and the shunt
current of PDB - IN are integrated from the detach of C_f at the start of period 0 to each decision.
The decisions at periods 1 to N - 1 are counted, so the photocharge is integrated over (N - 1)
periods, and a count
saturates at N - 1. The comparator sees VINT - VTH, which includes the share of earlier packets still
settling (the residue), and trips at its rising or falling trip point, depending on the latch state. A
decision that fires removes one packet, which grows by C_cup VINT/A, because the summing node sits
VINT/A low. The unquantised count is the count plus the charge left on C_f after the last decision,
over Q_pkt.

With a random generator the model adds shot noise (qI per unit time) with the white input current noise
from .noise, the cup's kT/C (2kT C_cup per dump), and the noise that the OTA and PDB move onto C_f,
drawn at the frame start and at each decision. The count noise is the rms of the unquantised count over
400 seeded frames at 16 nA, an estimate from .noise.

Every parameter is simulated at the corner inside the model_sweep bench, with the extracted pc_core and
the other cells as schematics.

| Parameter | Deck (benches/model/, frame_start in benches/) | How |
|---|---|---|
| Packet charge, residue | packet.sp | Charge balance and step pattern inside a frame of the whole converter |
| Effective C_f | core_operating.sp | VINT per photocurrent at 100 kHz, loop closed |
| OTA DC gain | core_operating.sp | gm/gout at VTH +- 60 mV, worse end kept |
| Leakage out of IN, PDB - IN | core_operating.sp | Servo current less the shunt current, dark, mean of both ends |
| Input current noise, sampled VINT noise | core_operating.sp | .noise from VINT to the photocurrent source, split into white current and the rest |
| Comparator trip points | comparator_trip.sp | Bisection from each latch state |
| Frame-start offset | frame_start.sp | VINT - VTH six periods into the first frame after reset, dark |

What the model assumes rather than measures: the per-dump injection is inside the packet's charge
balance and not added again; C_cup is taken as Q_pkt/VREF, for the gain term and kT/C only; the residue
decays geometrically; the shunt is exactly 500 Mohm.

The packet bench (benches/packet.sp) read the packet 6 % high: 4.06 fC at tt against the 3.81 fC
that the frame counts of frame128 need (extracted core). The cause is the integration tolerance. XSPICE
sets trtol to 1 in every deck that holds a code model, so the whole-converter benches ran at 1 and the
block benches at ngspice's default of 7. At trtol = 1 the packet bench reads 3.82 fC and the converter's
own modulator netlist (pc_modulator in spice/photocounter.spice) in one deck reads 3.81 fC, against
4.06 fC and 3.90 fC at 7; the converter with its counter reads 3.81 fC. Every transient bench now runs
at trtol = 1 (benches/common/simulator_options.spice). The grid's breakpoints set most of the steps, so
the model's packet deck took the same time at both values (248 s against 244 s at tt, run alone), while
the packet bench took 13.5 minutes a corner in run signoff-2026-12-24-ci4 against 11.4 in run
signoff-2026-12-24-ci3, although the whole-converter benches ran a fifth faster in ci4, so the tighter
tolerance costs it about 40 %. The model's packet deck
(benches/model/packet.sp) takes the charge balance in pc_modulator with FRST and OVER held low after one
reset period, at 12 nA over periods 10 to 130, about 3.5 minutes of one core. At 15.5 nA, near half
fill, it had too few ramp periods to separate the residue under the smaller packet of the planted fault.
With its packet the model counts 3, 13, 26, 53 and 102 at tt, the transistors' own counts; with 4.06 fC
it would count 3, 12, 24, 49 and 96.

Failures met while building the decks:
- The operating point of core_operating.sp with abstol=1e-16 and reltol=1e-6 failed gmin and source
  stepping, so only abstol=1e-13 is kept.
- ngspice numbers plots across a whole run, so `setplot noise1` found no spectrum. The deck uses
  `setplot previous` after the noise analysis.
- signoff's header does not load the kit's compiled models into a command's own ngspice, so the sweep
  writes its own .spiceinit (one thread, the kit's OSDI models) in its run folder and sets ROOT.
- frame_start.sp with 2 reset periods read -72.3 mV at tt against -70.9 mV with the counter's 8.
- The model's packet deck first ran the whole converter with its counter
  never loaded: ngspice lower-cased the counter's $ROOT path in the included top level ("Unable to
  open input file"), so FRST and OVER sat at the output bridge's undefined level. The packet read the
  same as with the counter loaded (3.813 fC at tt), but in the project's CI that command did not end
  within 60 minutes at two corners, where it takes 6 minutes alone here. The deck now holds only the
  modulator and drives FRST and OVER from sources, so it loads no co-simulation at all.
- model_agreement's first run read every transistor count as 0: ngspice lower-cased the counter's
  $ROOT path inside the included top level and could not load its image. The bench now inlines the
  frame deck's includes and runs the image from its own folder, and it refuses a count that the
  delivered packets of the same frame do not bear out.

## 1024-clock frames

`make frame1024` runs the five 1024-clock frames at tt as five runs of one frame each
(benches/long/frame1024.toml, outside CI) and scripts/frame1024.py takes the endpoint line over them.
The run of 2026-12-24 (runs/frame1024-2026-12-24, extracted core) counted 27, 108, 215, 429 and 831 at
1, 4, 8, 16 and 31 nA, an INL of 0.60 count, in 40 to 44 minutes of one core for each frame.
