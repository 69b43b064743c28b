# Block figures

Every figure that the block benches printed in run `signoff-2026-12-24-ci6` (commit 4a1c5c9), read from the
benches' ngspice logs by scripts/readme_results.py. packet, integrator_loop simulate the extracted pc_core; the other block benches hold schematic cells only.

## packet

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| qpkt_fc | 3.82009 | 4.20554 | 3.44784 |
| step_mv | 65.9079 | 66.4562 | 65.7488 |
| residue_pct | 3.67047 | 3.7352 | 4.05689 |
| vin_vcm_mv | 0.117896 | 0.267082 | 0.0200481 |
| dumps | 155 | 136 | 178 |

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
| pm_deg | 107.083 | 101.231 | 112.647 |
| dc_gain_db | 68.7073 | 66.8585 | 68.8628 |
| abeta_db | 21.0308 | 21.7826 | 19.2521 |
| crossover_mhz | 7.72978 | 7.74968 | 6.93999 |
| gm1_ms | 0.499211 | 0.427076 | 0.574669 |
| pm_lo_deg | 108.546 | 105.814 | 113.597 |
| dc_gain_lo_db | 69.5742 | 68.7443 | 68.933 |
| abeta_lo_db | 21.0308 | 21.7826 | 19.2521 |
| crossover_lo_mhz | 7.70048 | 7.58561 | 6.93999 |
| gm1_lo_ms | 0.49939 | 0.427341 | 0.574755 |
| vint_lo_v | 0.430108 | 0.375383 | 0.482874 |
| pdb_in_lo_mv | 0.339 | 0.249 | 1.442 |
| pm_hi_deg | 107.083 | 101.231 | 112.647 |
| dc_gain_hi_db | 68.7073 | 66.8585 | 68.8628 |
| abeta_hi_db | 22.3592 | 22.3642 | 21.0173 |
| crossover_hi_mhz | 7.72978 | 7.74968 | 6.80195 |
| gm1_hi_ms | 0.499211 | 0.427076 | 0.574669 |
| vint_hi_v | 0.670108 | 0.615383 | 0.722878 |
| pdb_in_hi_mv | 0.419 | 0.342 | 1.524 |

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
| above_vdd_mv | 103.448 | 115.154 | 79.3075 |
| below_vss_mv | 67.5799 | 100.581 | 60.4081 |
| gap_p1_p2_ns | 1.951 | 3.0859 | 1.4175 |
| gap_dmp_cmb_ns | 1.5444 | 2.6182 | 1.1349 |
| gap_dmp_p1_ns | 1.8586 | 2.9369 | 1.3534 |
| dec_setup_ns | 2.4932 | 4.2483 | 1.8406 |
| dec_clock_ns | 3.425 | 5.778 | 2.522 |
| gap_rug_rth_ns | 1.9739 | 3.1243 | 1.4326 |
| gap_rth_fb_ns | 1.9313 | 3.0319 | 1.4165 |
| pds_width_ns | 18.808 | 26.8938 | 15.7856 |
| phases_ua | 5.98463 | 5.29336 | 7.60172 |

## Run times

Analysis time of each run in that sign-off run, from the 'Total analysis time' line that the deck
prints with rusage, with the runs sharing 8 cores. A run whose log has no such line says so.

| Bench | Run | Minutes |
|---|---|---|
| bias_startup | ff_hot | 0.0 |
| bias_startup | ss_cold | 0.0 |
| bias_startup | tt | 0.0 |
| comparator | ff_hot | 1.0 |
| comparator | ss_cold | 1.1 |
| comparator | tt | 1.3 |
| dark128 | ff_hot | 3.6 |
| dark128 | ss_cold | 3.5 |
| dark128 | tt | 3.5 |
| dark128 | tt_sample_1 | 3.5 |
| dark128 | tt_sample_10 | 3.5 |
| dark128 | tt_sample_2 | 3.6 |
| dark128 | tt_sample_3 | 3.5 |
| dark128 | tt_sample_4 | 3.6 |
| dark128 | tt_sample_5 | 3.4 |
| dark128 | tt_sample_6 | 3.6 |
| dark128 | tt_sample_7 | 3.6 |
| dark128 | tt_sample_8 | 3.5 |
| dark128 | tt_sample_9 | 3.5 |
| frame128 | ff_hot | 18.4 |
| frame128 | ss_cold | 18.1 |
| frame128 | tt | 17.8 |
| integrator_loop | ff_hot | 0.2 |
| integrator_loop | ss_cold | 0.2 |
| integrator_loop | tt | 0.2 |
| overload | ff_hot | 15.4 |
| overload | ss_cold | 15.1 |
| overload | tt | 15.0 |
| packet | ff_hot | 11.1 |
| packet | ss_cold | 10.6 |
| packet | tt | 10.7 |
| phases | ff_hot | 0.4 |
| phases | ss_cold | 0.4 |
| phases | tt | 0.4 |
