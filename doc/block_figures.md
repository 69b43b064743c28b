# Block figures

Every figure that the block benches printed in run `signoff-2026-12-23-ci4` (commit fee78de), read from the
benches' ngspice logs by scripts/readme_results.py. Each comes from transistor-level schematics.

## packet

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| qpkt_fc | 3.98696 | 4.19202 | 3.36325 |
| step_mv | 73.4508 | 70.6844 | 68.5505 |
| residue_pct | 3.20918 | 3.02318 | 3.81832 |
| vin_vcm_mv | 0.157946 | 0.307578 | 0.04676 |
| dumps | 112 | 105 | 135 |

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
| pm_deg | 106.39 | 100.34 | 112.168 |
| dc_gain_db | 68.7066 | 66.8587 | 68.8607 |
| abeta_db | 22.0666 | 22.8391 | 20.1505 |
| crossover_mhz | 9.57885 | 9.63453 | 8.78164 |
| gm1_ms | 0.49921 | 0.427076 | 0.574665 |
| pm_lo_deg | 107.691 | 104.991 | 112.829 |
| dc_gain_lo_db | 69.5732 | 68.7444 | 68.9318 |
| abeta_lo_db | 22.0666 | 22.8391 | 20.1505 |
| crossover_lo_mhz | 9.56382 | 9.3856 | 8.78164 |
| gm1_lo_ms | 0.499389 | 0.42734 | 0.574751 |
| vint_lo_v | 0.430108 | 0.375383 | 0.482874 |
| pdb_in_lo_mv | 0.34 | 0.249 | 1.443 |
| pm_hi_deg | 106.39 | 100.34 | 112.168 |
| dc_gain_hi_db | 68.7066 | 66.8587 | 68.8607 |
| abeta_hi_db | 23.4317 | 23.3413 | 22.009 |
| crossover_hi_mhz | 9.57885 | 9.63453 | 8.52612 |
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
| above_vdd_mv | 99.6483 | 111.681 | 68.1776 |
| below_vss_mv | 94.1823 | 111.31 | 77.2995 |
| kit_ff_above_vdd_mv | 210.244 | 213.455 | 182.271 |
| kit_ff_below_vss_mv | 227.315 | 226.571 | 223.202 |
| gap_p1_p2_ns | 2.1936 | 3.4869 | 1.6029 |
| gap_dmp_cmb_ns | 2.1762 | 3.4561 | 1.5933 |
| gap_dmp_p1_ns | 2.097 | 3.3276 | 1.536 |
| dec_setup_ns | 4.375 | 6.874 | 3.26 |
| dec_clock_ns | 5.865 | 9.216 | 4.3528 |
| gap_rug_rth_ns | 2.1963 | 3.4968 | 1.5995 |
| gap_rth_fb_ns | 2.145 | 3.3992 | 1.562 |
| pds_width_ns | 17.8498 | 28.1345 | 12.9787 |
| phases_ua | 7.94569 | 7.16563 | 9.59543 |

## Run times

Analysis time of each run in that sign-off run, from the 'Total analysis time' line that the deck
prints with rusage, with the runs sharing 8 cores. A run whose log has no such line says so.

| Bench | Run | Minutes |
|---|---|---|
| bias_startup | ff_hot | 0.0 |
| bias_startup | ss_cold | 0.0 |
| bias_startup | tt | 0.0 |
| comparator | ff_hot | 1.6 |
| comparator | ss_cold | 1.5 |
| comparator | tt | 1.3 |
| dark128 | ff_hot | 12.0 |
| dark128 | ss_cold | 11.0 |
| dark128 | tt | 11.4 |
| dark128 | tt_sample_1 | 11.2 |
| dark128 | tt_sample_10 | 15.2 |
| dark128 | tt_sample_2 | 11.1 |
| dark128 | tt_sample_3 | 9.8 |
| dark128 | tt_sample_4 | 9.9 |
| dark128 | tt_sample_5 | 9.9 |
| dark128 | tt_sample_6 | 10.2 |
| dark128 | tt_sample_7 | 10.3 |
| dark128 | tt_sample_8 | 15.2 |
| dark128 | tt_sample_9 | 12.0 |
| frame128 | ff_hot | 59.8 |
| frame128 | ss_cold | 59.3 |
| frame128 | tt | 58.4 |
| integrator_loop | ff_hot | 0.2 |
| integrator_loop | ss_cold | 0.2 |
| integrator_loop | tt | 0.2 |
| overload | ff_hot | 46.6 |
| overload | ss_cold | 46.9 |
| overload | tt | 44.2 |
| packet | ff_hot | 17.2 |
| packet | ss_cold | 19.2 |
| packet | tt | 18.9 |
| phases | ff_hot | 0.8 |
| phases | ss_cold | 0.9 |
| phases | tt | 0.8 |
