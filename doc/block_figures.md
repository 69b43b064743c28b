# Block figures

Every figure that the block benches printed in run `signoff-2026-12-25-ci3` (commit a0e7109), read from the
benches' ngspice logs by scripts/readme_results.py. packet, integrator_loop simulate the extracted pc_core; the other block benches hold schematic cells only.

## packet

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| qpkt_fc | 3.66987 | 4.04227 | 3.31997 |
| step_mv | 63.4428 | 63.9971 | 63.2586 |
| residue_pct | 3.67245 | 3.66703 | 4.02519 |
| vin_vcm_mv | 0.10823 | 0.254727 | 0.0137819 |
| dumps | 155 | 148 | 169 |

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
| above_vdd_mv | 115.809 | 125.663 | 294.251 |
| below_vss_mv | 47.9221 | 86.043 | 52.4739 |

## integrator_loop

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg | 106.743 | 100.077 | 112.453 |
| dc_gain_db | 68.6959 | 66.8476 | 68.8588 |
| abeta_db | 21.0436 | 21.7922 | 19.2626 |
| crossover_mhz | 7.72359 | 7.74269 | 6.94667 |
| gm1_ms | 0.49921 | 0.427075 | 0.574669 |
| pm_lo_deg | 108.171 | 104.607 | 113.387 |
| dc_gain_lo_db | 69.5771 | 68.7445 | 68.9349 |
| abeta_lo_db | 21.0436 | 21.7922 | 19.2626 |
| crossover_lo_mhz | 7.70647 | 7.58548 | 6.94667 |
| gm1_lo_ms | 0.49939 | 0.42734 | 0.574755 |
| vint_lo_v | 0.430799 | 0.375887 | 0.483144 |
| pdb_in_lo_mv | 0.339 | 0.249 | 1.442 |
| pm_hi_deg | 106.743 | 100.077 | 112.453 |
| dc_gain_hi_db | 68.6959 | 66.8476 | 68.8588 |
| abeta_hi_db | 22.364 | 22.3666 | 21.0241 |
| crossover_hi_mhz | 7.72359 | 7.74269 | 6.80385 |
| gm1_hi_ms | 0.49921 | 0.427075 | 0.574669 |
| vint_hi_v | 0.6708 | 0.615887 | 0.723148 |
| pdb_in_hi_mv | 0.42 | 0.342 | 1.524 |

## bias_startup

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_err_pct | 0 | 0 | 0 |
| iref_ua | 3.56428 | 2.6898 | 4.84295 |
| iref_final_ua | 3.56428 | 2.6898 | 4.84295 |
| startup_leak_pct | 1.24103E-06 | 1.84745E-09 | 0.000531749 |
| idd_ua | 14.9809 | 11.1658 | 20.6473 |
| vbp_v | 0.654454 | 0.508937 | 0.799674 |
| vcp_v | 0.499171 | 0.389917 | 0.600596 |
| vcn_v | 0.531713 | 0.542917 | 0.530394 |
| vth_v | 0.5506 | 0.495383 | 0.603288 |
| vbp_unit_drop_v | 0.217107 | 0.172887 | 0.273813 |
| vcn_cascode_source_v | 0.224098 | 0.185315 | 0.275166 |

## phases

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| above_vdd_mv | 107.227 | 122.815 | 82.4809 |
| below_vss_mv | 67.4945 | 109.492 | 60.3064 |
| gap_p1_p2_ns | 1.9509 | 3.086 | 1.417 |
| gap_dmp_cmb_ns | 1.5433 | 2.6182 | 1.1349 |
| gap_dmp_p1_ns | 1.8586 | 2.9375 | 1.3537 |
| dec_setup_ns | 2.4942 | 4.2493 | 1.8398 |
| dec_clock_ns | 3.425 | 5.778 | 2.522 |
| gap_rug_rth_ns | 2.0107 | 3.1653 | 1.465 |
| gap_rth_fb_ns | 0.1576 | 0.2485 | 0.1119 |
| pds_width_ns | 18.8084 | 26.8941 | 15.7865 |
| gap_y_ns | 1.1788 | 2.0115 | 0.8584 |
| gap_detach_rth_ns | 1.1683 | 1.988 | 0.8518 |
| phases_ua | 5.74563 | 5.1326 | 7.20645 |

## Run times

Analysis time of each run in that sign-off run, from the 'Total analysis time' line that the deck
prints with rusage, with the runs sharing 8 cores. A run whose log has no such line says so.

| Bench | Run | Minutes |
|---|---|---|
| bias_startup | ff_hot | 0.0 |
| bias_startup | ss_cold | 0.1 |
| bias_startup | tt | 0.1 |
| comparator | ff_hot | 1.9 |
| comparator | ss_cold | 1.9 |
| comparator | tt | 1.9 |
| dark128 | ff_hot | 9.2 |
| dark128 | ss_cold | 9.0 |
| dark128 | tt | 8.8 |
| dark128 | tt_sample_1 | 9.4 |
| dark128 | tt_sample_10 | 7.1 |
| dark128 | tt_sample_2 | 10.0 |
| dark128 | tt_sample_3 | 7.4 |
| dark128 | tt_sample_4 | 7.4 |
| dark128 | tt_sample_5 | 7.2 |
| dark128 | tt_sample_6 | 7.3 |
| dark128 | tt_sample_7 | 7.0 |
| dark128 | tt_sample_8 | 7.3 |
| dark128 | tt_sample_9 | 11.6 |
| frame128 | ff_hot | 36.6 |
| frame128 | ss_cold | 37.0 |
| frame128 | tt | 35.3 |
| frame_start | ff_hot | 1.6 |
| frame_start | ss_cold | 1.5 |
| frame_start | tt | 1.6 |
| frame_start | tt_sample_1 | 1.5 |
| frame_start | tt_sample_10 | 1.8 |
| frame_start | tt_sample_2 | 1.5 |
| frame_start | tt_sample_3 | 1.5 |
| frame_start | tt_sample_4 | 1.3 |
| frame_start | tt_sample_5 | 1.4 |
| frame_start | tt_sample_6 | 1.4 |
| frame_start | tt_sample_7 | 1.3 |
| frame_start | tt_sample_8 | 1.4 |
| frame_start | tt_sample_9 | 1.7 |
| integrator_loop | ff_hot | 0.3 |
| integrator_loop | ss_cold | 0.3 |
| integrator_loop | tt | 0.3 |
| overload | ff_hot | 27.0 |
| overload | ss_cold | 27.2 |
| overload | tt | 26.1 |
| packet | ff_hot | 19.4 |
| packet | ss_cold | 19.2 |
| packet | tt | 19.1 |
| phases | ff_hot | 0.9 |
| phases | ss_cold | 0.7 |
| phases | tt | 0.7 |
