# Diagnosis of the 'timestep too small' stop (first-cut review C1), 2026-12-23

Runs outside CI on copies of decks that `signoff sim` wrote (schematic netlists, one thread per ngspice
run). No waveform is kept. Each line says what was changed in the copy and where the transient ended.
"Old phases" is pc_phases of commit a030c1b (long-L delay stages); "new phases" is commit 97b5678 less its
start-pulse and start-switch changes (short-L stages with MIM loads).

## Instruments

- libngspice (/usr/local/lib/libngspice.so) driven from a short Python ctypes script with the step
  callback (GetSyncData), which logs the time, the step, the old step and the redo flag of every attempt.
- `set ngdebug` in the start-up file, which makes ngspice report a NaN node in its convergence test.
- A diagnostic OSDI wrapper (C, kept outside the project) loaded in place of the kit's psp103.osdi and
  r3_cmc.osdi: it forwards every call to the kit's library and prints each evaluation whose residuals or
  Jacobian are not finite, with the instance and its terminal voltages, and the instance with the largest
  node move in each Newton iteration of a chosen step.

## frame128, ff_hot, old phases, first-cut options (stop at 5.00085 us)

- Step log: the step of 0.198 ns from the accepted point 5.000853635 us fails; every retry, each an
  eighth of the last, fails too, down to 2.0e-21 s.
- ngdebug: "non-convergence, node vdd is nan" at the retries.
- Wrapper: in the failed 0.198 ns step the comparator latch nodes move 0.8 V to 0.9 V in iteration 3, the
  swing reaches pc_phases (4 V at iteration 6 to 7) and grows to 1e8 V, where PSP returns NaN. Every
  evaluation of every retry has NaN at its inputs; no evaluation from finite inputs returned NaN.
- NOI, PSP's internal noise node, carries conductances up to 1e40 S (its 1/mig), but its voltage stays
  exactly 0 and it is not involved.

## frame128, tt, old phases, breakpoints every 100 ps for 2 ns after each clock edge, steps up to 5 ns outside

- Stops at 21.2582 us. Wrapper: inside a 1.04 ns step the kit buffer that clocks the DEC flip-flop
  switches on the slow edge of the delay chain, and the flip-flop's internal nodes swing to -6.6 V by
  iteration 5.

## frame128, tt, new phases, first-cut options (stop at 23.1002 us)

- Wrapper: inside a 0.19 ns step on the rising clock edge, the kit buffers of pc_phases that carry the
  clock (x1, x2) swing 1.6 V in iteration 3; the swing reaches the comparator's tail and latch (4 V at
  iteration 6).

## Other copies, each change alone, frame128

| Copy | Corner | Ends | Analysis time |
|---|---|---|---|
| first-cut options, old phases | tt | stops at 46.1 us | 1546 s |
| first-cut options, old phases | ff_hot | stops at 5.00085 us | about 180 s |
| trtol = 1000 (ignored: XSPICE forces trtol to 1) | ff_hot | stops at 5.00085 us | about 180 s |
| breakpoints every 50 ps for 3 ns after each edge, steps up to 5 ns outside | tt | stops at 6.96 us | 282 s |
| same | ff_hot | stops at 37.5 us | 1612 s |
| breakpoints every 100 ps for 2 ns after each edge, steps up to 5 ns outside | tt | stops at 21.26 us | 583 s |
| same | ff_hot | stops at 46.8 us | 1401 s |
| `set xtrtol=7` (ngspice's default truncation tolerance), new phases | tt | stops at 0.056 us | |
| first-cut options, new phases | tt | stops at 23.1 us | 729 s |
| first-cut options, new phases | ff_hot | stops at 28.1 us | 953 s |
