# .ci/run on a clean clone of commit 3ff92c8, 2026-12-25 (stopped, SIGNOFF FAIL)

Run on one 8-core machine with an empty HOME. Its spec check ended with one error, the model_sweep bench's packet deck at ss_cold (no operating point); it was stopped during its planted faults, as the fault cup_unit_small could not pass while model_inl_1024 had no value at ss_cold, so .ci/run printed no time of make test. Its lines of the sign-off verdicts as .ci/run printed them:

```
signoff run signoff/pc_core.toml
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 10 s
PASS  spec         3 of 3 items passed, 77 s
PASS  faults       1 of 1 items passed, 3 s
SIGNOFF PASS pc_core: 5 passed; not applicable: lock, lef, rebuilt, goals
signoff run signoff/photocounter.toml
ERROR spec         31 of 32 items passed, 3580 s
        error model_inl_1024: 1 of 3 runs gave no value: at ss_cold, the command of bench model_sweep exited with 1: model: packet.sp failed with exit code 1, see /tmp/ci2/build/signoff/photocounter/spec/model_sweep/ss_cold/packet.log; see build/signoff/photocounter/spec/model_sweep/ss_cold/command.log
```

Figures of its benches that the docs cite (extracted core; every bench but model_sweep ran to its end), printed by the benches in build/signoff/photocounter/spec:

```
frame128/ff_hot: inl_counts=0.6 offset_counts=0.2 fill_pct=92.91 count_1na=4 count_4na=15 count_8na=30 count_16na=61 count_31na=118 power_mw=0.0910924 
frame128/ss_cold: inl_counts=0.5 offset_counts=-0.1667 fill_pct=77.17 count_1na=3 count_4na=13 count_8na=25 count_16na=50 count_31na=98 power_mw=0.0423311 
frame128/tt: inl_counts=0.5 offset_counts=0.5667 fill_pct=84.25 count_1na=4 count_4na=14 count_8na=28 count_16na=55 count_31na=107 power_mw=0.0613134 
frame_start/ff_hot: step_mv=59.641 start_packets=0.535658 
frame_start/ss_cold: step_mv=61.8592 start_packets=0.372045 
frame_start/tt: step_mv=61.3156 start_packets=0.423049 
frame_start/tt_sample_1: step_mv=61.1549 start_packets=0.482308 
frame_start/tt_sample_10: step_mv=61.3066 start_packets=0.369556 
frame_start/tt_sample_2: step_mv=61.1421 start_packets=0.410813 
frame_start/tt_sample_3: step_mv=60.7632 start_packets=0.510559 
frame_start/tt_sample_4: step_mv=60.7784 start_packets=0.402487 
frame_start/tt_sample_5: step_mv=61.2407 start_packets=0.449316 
frame_start/tt_sample_6: step_mv=60.8989 start_packets=0.443065 
frame_start/tt_sample_7: step_mv=61.1486 start_packets=0.402972 
frame_start/tt_sample_8: step_mv=61.567 start_packets=0.424689 
frame_start/tt_sample_9: step_mv=61.0064 start_packets=0.465805 
dark128/ff_hot: dark_counts=0 offset_current_pa=-20.4159 
dark128/ss_cold: dark_counts=0 offset_current_pa=13.1096 
dark128/tt: dark_counts=0 offset_current_pa=2.7474 
dark128/tt_sample_1: dark_counts=0 offset_current_pa=4.63684 
dark128/tt_sample_10: dark_counts=0 offset_current_pa=9.33313 
dark128/tt_sample_2: dark_counts=0 offset_current_pa=7.56499 
dark128/tt_sample_3: dark_counts=0 offset_current_pa=2.46824 
dark128/tt_sample_4: dark_counts=0 offset_current_pa=5.96756 
dark128/tt_sample_5: dark_counts=0 offset_current_pa=8.97524 
dark128/tt_sample_6: dark_counts=0 offset_current_pa=5.02726 
dark128/tt_sample_7: dark_counts=0 offset_current_pa=5.47672 
dark128/tt_sample_8: dark_counts=0 offset_current_pa=3.37159 
dark128/tt_sample_9: dark_counts=0 offset_current_pa=7.18421 
overload/ff_hot: recovery_counts=0 
overload/ss_cold: recovery_counts=0 
overload/tt: recovery_counts=0 
packet/ff_hot: qpkt_fc=3.31997 step_mv=63.2586 residue_pct=4.02519 
packet/ss_cold: qpkt_fc=4.04227 step_mv=63.9971 residue_pct=3.66703 
packet/tt: qpkt_fc=3.66987 step_mv=63.4428 residue_pct=3.67245 
```
