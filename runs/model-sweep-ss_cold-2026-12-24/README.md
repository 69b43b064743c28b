# model_sweep at ss_cold, 2026-12-24

`signoff sim signoff/photocounter.toml model_sweep --corner ss_cold` on commit 8079c9f (the bench of commit 9c0ccbb), run alone beside the last part of run signoff-2026-12-24-ci3, extracted core with the other cells as schematics. It took 371 s of one core; in run signoff-2026-12-24-ci3 the same command at ss_cold did not finish within its 20 minutes. Its printed figures:

```
qpkt_fc = 4.19617
residue_pct = 4.27304
cf_ff = 59.3286
dc_gain_db = 67.8877
start_offset_mv = -38.4845
leakage_pa = 1.94857
pdb_in_mv = 0.0695955
trip_up_mv = -0.0720978
trip_down_mv = -0.0720978
temperature_c = 0
input_noise_fa2_hz = 203.323
sample_noise_uv = 2712.07
inl_counts = 0.8504
count_31na = 755
noise_counts_rms = 0.1398
```
