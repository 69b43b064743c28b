# .ci/run on a clean clone of commit c65a489, 2026-12-25 (SIGNOFF FAIL)

Run on one 8-core machine with an empty HOME, beside the last ten minutes of make crossings. Its lines of the sign-off verdicts, kept as .ci/run printed them; the figures of its rows were not copied, as the frame_start bench was changed after it (design notes, Operating point at the crossings).

```
signoff run signoff/pc_core.toml
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 16 s
PASS  spec         3 of 3 items passed, 72 s
PASS  faults       1 of 1 items passed, 3 s
SIGNOFF PASS pc_core: 5 passed; not applicable: lock, lef, rebuilt, goals
signoff run signoff/photocounter.toml
ERROR spec         30 of 32 items passed, 3740 s
        error model_inl_1024: 1 of 3 runs gave no value: at ss_cold, the command of bench model_sweep exited with 1: model: frame_start.sp failed with exit code 1, see /tmp/ci1/build/signoff/photocounter/spec/model_sweep/ss_cold/frame_start.log; see build/signoff/photocounter/spec/model_sweep/ss_cold/command.log
        error frame_start_level: 1 of 3 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/signoff/photocounter/spec/frame_start/ss_cold/run.log
FAIL  faults       2 of 3 items passed, 639 s
        fail cup_unit_small: spec:model_inl_1024 fails without the fault too, so it can catch nothing: list photocounter:faults:cup_unit_small as pending until it passes
SIGNOFF FAIL photocounter (not signed off): 0 passed; failed: spec, faults; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

Analysis time of its simulations in core-minutes, the "Total analysis time" lines of the ngspice logs under build/signoff/photocounter/spec summed per bench (the model benches' logs included):

```
dark128                112.5 core-min
frame128               109.8 core-min
overload                76.2 core-min
packet                  53.6 core-min
model_agreement         42.8 core-min
frame_start             32.2 core-min
model_sweep             21.0 core-min
comparator               5.0 core-min
phases                   2.3 core-min
integrator_loop          0.9 core-min
bias_startup             0.1 core-min
total                  456.3 core-min
```

The run stopped in make test after the sign-off of photocounter, so .ci/run printed no time of make test; the spec check took 62 minutes and the planted faults 11.
