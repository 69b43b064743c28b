# Crossings of the ranges

Runs of 2026-12-23/24 outside CI: `signoff sim runs/crossings-2026-12-23/crossings.toml BENCH --corner C`
on the schematic netlists of commit 1d4d280 (the circuits of commit 7edf992), one thread per ngspice run,
with the cores shared by up to 14 runs. Every figure comes from the schematic. Slow and cold (ss, 0 C,
1.08 V, wcs passives) is the converter's own ss_cold corner and is judged in every sign-off run.

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.08 V | 70 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

## frame128 (whole circuit, five 128-clock frames)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|
| Counts at 1, 4, 8, 16, 31 nA | 3, 13, 28, 58, 114 | 4, 15, 30, 60, 116 | 1, 10, 22, 47, 94 | |
| inl_counts | 1.1 | 0.2 | 0.7 | at most 2 at every corner (inl_corners) |
| fill_pct | 89.76 | 91.34 | 74.02 | 70 to 97 at every corner (fullscale_fill) |
| power_mw | 0.0684 | 0.0511 | 0.0794 | at most 0.12 |
| dump_count_diff | 0 | 0 | 0 | 0 |
| vin_vcm_mv | 0.113 | 0.353 | 0.151 | |
| ngspice analysis time (s) | 4684 | 4663 | not read | |

All three completed without a 'timestep too small' stop. The typical-only rows (inl_typ at most 1,
fullscale_fill_typ 78 to 92) are not judged at crossings; ff_wcs's 74.02 % fill is within the every-corner
range (wcs capacitors make the packet larger).

## Block benches

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|
| integrator_loop pm_deg | 113.6 | 103.0 | 109.0 | at least 55 |
| bias_startup settle_err_pct | 0 | 0 | 0 | at most 5 |
| bias_startup iref_ua | 4.51 | 3.31 | 3.92 | 2 to 5 |
| comparator dec_10uv_ns | 1.68 | 2.96 | 1.17 | at most 4 |
| comparator tau_regen_ps | 87.0 | 194.3 | 52.3 | |
| comparator above_vdd_mv | 124.0 | 125.6 | 286.2 | about 100 (first-cut review C2) |
| phases plate A gap (ns) | 2.08 | 3.00 | 1.86 | at least 0.5 |
| phases plate B gap (ns) | 2.06 | 2.97 | 1.85 | at least 0.5 |
| phases dump before plate A falls (ns) | 1.98 | 2.84 | 1.79 | at least 0.5 |
| phases own nodes above VDD / below VSS (mV) | 78 / 73 | 112 / 111 | 68 / 77 | about 100 (C2) |
| packet qpkt_fc | not finished | 3.38 | 4.21 | |
| packet residue_pct | not finished | 2.60 | 3.99 | 1 (C8) |
| packet vin_vcm_mv (cup_common_mode) | not finished | 0.331 | 0.125 | -2 to 2 |

packet at ff_hot_lowv did not finish within its 30 minutes while the cores were shared by about 14 runs;
it has not been repeated. dark128 and overload have not been run at the crossings.
