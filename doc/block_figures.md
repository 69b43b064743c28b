# Block figures

Every figure that the block benches printed in run `signoff-2026-12-23-ci2` (commit b7edd04), read from the
benches' ngspice logs by scripts/readme_results.py. Each comes from transistor-level schematics.

## packet

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|

## comparator

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dec_1mv_ns | 1.29125 | 2.18022 | 0.930612 |
| dec_10uv_ns | 1.68677 | 2.98124 | 1.16346 |
| dec_1uv_ns | 1.92315 | 3.55478 | 1.29015 |
| tau_regen_ps | 90.6782 | 195.41 | 51.8361 |
| comparator_ua | 2.19465 | 1.71013 | 2.88564 |
| trip_offset_mv | -0.262957 | -0.0721596 | -1.02077 |
| hysteresis_uv | 1.26064 | 0.25928 | 3.13967 |
| kickback_mv | 4.249 | 2.3487 | 11.8748 |
| cin_ff | 15.0174 | 12.3963 | 16.8388 |

## integrator_loop

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg | 106.406 | 100.341 | 112.195 |
| dc_gain_db | 68.7065 | 66.8586 | 68.8608 |
| abeta_db | 22.0695 | 22.8423 | 20.1533 |
| crossover_mhz | 9.60243 | 9.65929 | 8.79988 |
| gm1_ms | 0.49921 | 0.427076 | 0.574665 |
| pm_lo_deg | 107.709 | 105.005 | 112.856 |
| dc_gain_lo_db | 69.5733 | 68.7444 | 68.9316 |
| abeta_lo_db | 22.0695 | 22.8423 | 20.1533 |
| crossover_lo_mhz | 9.58712 | 9.40865 | 8.79988 |
| gm1_lo_ms | 0.499389 | 0.42734 | 0.574751 |
| vint_lo_v | 0.430108 | 0.375383 | 0.482874 |
| pdb_in_lo_mv | 0.34 | 0.249 | 1.443 |
| pm_hi_deg | 106.406 | 100.341 | 112.195 |
| dc_gain_hi_db | 68.7065 | 66.8586 | 68.8608 |
| abeta_hi_db | 23.4353 | 23.3455 | 22.0125 |
| crossover_hi_mhz | 9.60243 | 9.65929 | 8.54499 |
| gm1_hi_ms | 0.49921 | 0.427076 | 0.574665 |
| vint_hi_v | 0.670108 | 0.615383 | 0.722878 |
| pdb_in_hi_mv | 0.42 | 0.342 | 1.526 |

## bias_startup

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_err_pct | 0 | 0 | 0 |
| iref_ua | 3.56428 | 2.6898 | 4.84295 |
| iref_final_ua | 3.56428 | 2.6898 | 4.84295 |
| idd_ua | 15.0176 | 11.1913 | 20.7004 |
| vbp_v | 0.654454 | 0.508937 | 0.799674 |
| vcp_v | 0.49917 | 0.389917 | 0.600596 |
| vcn_v | 0.531713 | 0.542917 | 0.530394 |
| vth_v | 0.549909 | 0.494879 | 0.603017 |
| vbp_unit_drop_v | 0.217106 | 0.172887 | 0.273813 |
| vcn_cascode_source_v | 0.224098 | 0.185315 | 0.275166 |
| startup_leak_pct |  |  | 0.000531748 |

## phases

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_p1_p2_ns | 1.694 | 2.396 | 1.3892 |
| gap_dmp_cmb_ns | 1.6758 | 2.3657 | 1.3791 |
| gap_dmp_p1_ns | 1.594 | 2.2336 | 1.32 |
| dec_setup_ns | 3.265 | 4.4364 | 2.8016 |
| dec_clock_ns | 6.814 | 8.679 | 6.249 |
| gap_rug_rth_ns | 1.6726 | 2.372 | 1.3632 |
| gap_rth_fb_ns | 1.6084 | 2.2456 | 1.3235 |
| pds_width_ns | 10.5156 | 13.3559 | 9.5226 |
| phases_ua | 4.19813 | 3.42009 | 5.98085 |

## Run times

Analysis time of each run in that sign-off run, from the 'Total analysis time' line that the deck
prints with rusage, with the runs sharing 8 cores. A run whose log has no such line says so.

| Bench | Run | Minutes |
|---|---|---|
| bias_startup | ff_hot | not recorded |
| bias_startup | ss_cold | not recorded |
| bias_startup | tt | not recorded |
| comparator | ff_hot | not recorded |
| comparator | ss_cold | not recorded |
| comparator | tt | not recorded |
| dark128 | ff_hot | not recorded |
| dark128 | ss_cold | not recorded |
| dark128 | tt | not recorded |
| dark128 | tt_sample_1 | not recorded |
| dark128 | tt_sample_10 | not recorded |
| dark128 | tt_sample_2 | not recorded |
| dark128 | tt_sample_3 | not recorded |
| dark128 | tt_sample_4 | not recorded |
| dark128 | tt_sample_5 | not recorded |
| dark128 | tt_sample_6 | not recorded |
| dark128 | tt_sample_7 | not recorded |
| dark128 | tt_sample_8 | not recorded |
| dark128 | tt_sample_9 | not recorded |
| frame128 | ff_hot | not recorded |
| frame128 | ss_cold | not recorded |
| frame128 | tt | not recorded |
| integrator_loop | ff_hot | not recorded |
| integrator_loop | ss_cold | not recorded |
| integrator_loop | tt | not recorded |
| overload | ff_hot | not recorded |
| overload | ss_cold | not recorded |
| overload | tt | not recorded |
| packet | ff_hot | not recorded |
| packet | ss_cold | not recorded |
| packet | tt | not recorded |
| phases | ff_hot | not recorded |
| phases | ss_cold | not recorded |
| phases | tt | not recorded |
