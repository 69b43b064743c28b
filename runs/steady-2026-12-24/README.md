# Whole-circuit runs on the step grid, 2026-12-24

These runs check that the whole-circuit transients of commit 3ca0850 run to their end and what they
cost. That commit takes pc_phases from 146 to 92 transistors, lets the counter's bridge drive COUNT and
DONE without kit buffers (324 MOSFETs in the converter before, 226 after), and replaces the 0.1 ns step
cap of the whole-circuit decks and the packet bench with the breakpoint grid of
benches/common/step_control.spice and a 2 ns cap. Every figure comes from the schematic netlists
(estimated wire loads, no extracted layout). The runs were made outside CI, with ngspice 45 on one
thread each, up to three at a time on a machine shared with other simulations, so the times are
those of a loaded machine. No waveform is kept.

The steady-input decks are copies of benches/frame128.sp with the photocurrent held at one value
from 10 ns and the five frames read by place. They are not part of CI. Each copy, and the frame128
copies, ends with `rusage all` in place of `rusage time`, which prints the point and iteration counts.

## Steady inputs, tt

| Input | Counts of the five frames | End | Analysis time | Accepted points | Newton iterations | Rejected points |
|---|---|---|---|---|---|---|
| 0.27 nA | 2, 1, 1, 1, 1 | 64.1 us, complete | 1050 s | 265,525 | 941,443 | 34,347 |
| 8 nA | 28, 27, 27, 27, 27 | 64.1 us, complete | 1108 s | 272,557 | 988,521 | 38,367 |
| 31 nA | 107, 106, 106, 106, 106 | 64.1 us, complete | 1162 s | 281,358 | 1,044,386 | 44,297 |

With the 0.1 ns cap the 8 nA copy stopped with 'timestep too small' at 4.00114 us (drawn-core review
D4). The first frame after reset counts one more than the others at every input. That is the start of
the first frame after a short reset (the design notes, dark count of a mismatch sample), not the step
control.

## frame128 at the three corners

| Corner | Counts at 1, 4, 8, 16, 31 nA | inl_counts | fill_pct | power_mw | Analysis time | Accepted points | Newton iterations |
|---|---|---|---|---|---|---|---|
| tt | 4, 14, 27, 55, 106 | 0.8 | 83.46 | 0.0613 | 1073 s | 273,680 | 995,450 |
| ss_cold | 3, 13, 25, 50, 96 | 0.7 | 75.59 | 0.0423 | 1109 s | 279,457 | 1,031,519 |
| ff_hot | 2, 12, 27, 58, 115 | 1.367 | 90.55 | 0.0910 | 1122 s | 281,296 | 1,035,854 |

dump_count_diff is 0 at every corner. inl_counts and fill_pct were computed from the logs with
`python3 -m photocounter.frames --inputs 1,4,8,16,31 --clocks 128 --log ...`, as the bench's post
command does. frame128 at tt with the 0.1 ns cap on the previous netlist (run signoff-2026-12-23-ci4)
counted 4, 14, 27, 54 and 106 (inl 1, fill 83.46 %, 0.063 mW) in 58 to 60 minutes at each corner.

## Step control against the 0.1 ns cap

To separate the step control from the circuit changes, one 128-clock frame at a steady 16 nA was run
twice on the new netlist at tt: once with the grid, once with the previous options (0.1 ns cap, no
grid).

| Options | Count | VINT at the frame end | Accepted points | Analysis time |
|---|---|---|---|---|
| grid, 2 ns cap | 55 | 585.0 mV | 56,294 | 200 s |
| 0.1 ns cap | 55 | 580.7 mV | 143,957 | 525 s, on a more heavily loaded machine |

The 4.3 mV between the two end values is 6 % of the 73 mV integrator step of one packet. The count at
16 nA in frame128 (55 against 54 before) therefore comes from the new pc_phases, whose P2 now starts
about 4 ns earlier in the period, and not from the time step.

## Other whole-circuit benches, tt

`signoff sim signoff/photocounter.toml BENCH --corner tt`:

| Bench | Figures | End | Analysis time |
|---|---|---|---|
| overload | frames 126, 127, 35, 34; recovery_counts 1, over_100na 1, over_10na 0 | 51.35 us, complete | 1092 s |
| packet | qpkt_fc 3.875, step_mv 71.6, residue_pct 3.26, vin_vcm_mv 0.144, 104 dumps | 31.6 us, complete | 378 s |
| dark128 | dark_counts 1 at nominal; 0 to 2 over the ten mismatch samples (sample 1 counts 2) | complete, all eleven | 277 s to 363 s each |

With the 0.1 ns cap the overload transient stopped at 46.3 us at tt. The dark128 samples ran with
up to five of these simulations at once on three cores, so their times are long. Sample 1's count of 2
is the known miss of the mismatch dark row (first-cut review C3), unchanged.

## Breakpoints of a repeated PWL source

A test deck (an RC driven by a clock, and a PWL source of constant value 0 with corners at 10, 10.2,
10.4 and 10.6 ns and `r=0`, 100 ns long) showed that ngspice 45 ends a step on every corner of every
repeated period: in the tenth period the accepted times include 910, 910.2, 910.4 and 910.6 ns, and
the first step after each corner is 20 ps, a tenth of the gap to the next one, growing by at most a
factor of 2 per step.
