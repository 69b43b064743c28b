# Crossings of the ranges

Run crossings-2026-12-25: `make crossings` on commit 6115e72 (the circuits of the present design), that
is `signoff sim benches/long/crossings.toml` with the nine benches below at the three crossings, one
thread per ngspice run and six runs at a time on 8 cores, then dark128's ten fixed-seed mismatch samples
at ss_bcs. Every bench that holds pc_core simulates its extraction (layout/pc_core.tcl), with the other
cells as schematics, so the figures of frame128, dark128, overload, frame_start, packet and
integrator_loop come from the extracted core; comparator, phases and bias_startup hold schematic cells
only. The run is recorded in runs/crossings-2026-12-25. Slow and cold (ss, 0 C, 1.08 V, wcs passives) is
the converter's own ss_cold corner and is judged in every sign-off run.

| Crossing | Process | VDD | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.08 V | 70 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

Each figure is held to the limit that the specification sets at every corner. The rows that the
specification sets at the typical corner alone (inl_typ at most 1 count, fullscale_fill_typ 78 % to 92 %)
are not limits at a crossing; `signoff sim` judges them there all the same and reports fullscale_fill_typ
outside 78 % to 92 % at all three crossings (92.91 %, 92.13 %, 76.38 %), which is why `make crossings`
does not stop on its exit status. No run stopped on 'timestep too small'.

## frame128 (whole circuit, five 128-clock frames, extracted core)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| Counts at 1, 4, 8, 16, 31 nA | 4, 15, 31, 61, 118 | 4, 15, 30, 60, 117 | 3, 13, 25, 50, 97 | |
| inl_counts | 0.4 | 0.5 | 0.6 | at most 2 (inl_corners) |
| fill_pct | 92.91 | 92.13 | 76.38 | 70 to 97 (fullscale_fill); the bottom-of-range issue asks for 74 to 93 |
| offset_counts | 0.20 | 0.23 | -0.13 | -1 to 1 (zero_input_offset) |
| dump_count_diff | 0 | 0 | 0 | 0 (dump_count_match) |
| power_mw | 0.0669 | 0.0499 | 0.0771 | at most 0.12 (power_typ, a typical row) |
| vin_vcm_mv | 0.072 | 0.321 | 0.090 | |
| ngspice analysis time (minutes) | 23.6 | 22.2 | 24.5 | |

The fill moves with the packet, which the cap_cmim corners move by about 10 % either way: bcs capacitors
make the packet smaller and the fill larger. 92.91 % at ff_hot_lowv is 0.09 point inside 93 %, the upper
edge of the four-point margin that the bottom-of-range issue asks for; that is the least margin of the
design at any corner or crossing.

## dark128 (whole circuit, one dark 128-clock frame, extracted core)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| dark_counts | 0 | 0 | 0 | at most 1 (dark_count) |
| dump_count_diff | 0 | 0 | 0 | 0 (dark_dump_count_match) |
| offset_current_pa | 5.68 | 2.14 | -21.81 | |
| pdb_in_late_mv | 0.971 | 0.070 | 1.424 | |
| ngspice analysis time (minutes) | 5.3 | 4.8 | 5.5 | |

offset_current_pa is C_f times VINT's drift over 12 us of the dark frame; a positive current flows out of
IN, as the photocurrent does. -21.8 pA at ff_wcs is 0.6 count of a 1024-clock frame.

### Mismatch samples at ss_bcs

`signoff sim benches/long/crossings.toml dark128 --corner ss_bcs --samples 10` (the second line of
`make crossings`), extracted core, fixed seeds.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| dark_counts | 0 | no operating point | 0 | 0 | 0 | 0 | 0 | 0 | no operating point | 0 |
| offset_current_pa | 4.2 | | 15.6 | 5.6 | 8.7 | 4.4 | 5.4 | 2.8 | | 11.7 |

Eight samples count 0 in the dark (dark_count_mismatch, at most 1, met in those eight). In samples 2 and
9 ngspice found no operating point: gmin stepping, source stepping and the transient operating point all
failed, so dark_count_mismatch is not measured there, and the two samples stay a listed miss
(crossing_dark_mismatch_op in signoff/pending). The design notes (Operating point at the crossings) give
what was tried: node shunts of 1 Tohm made every sample converge and all ten counted 0, but they add
about 14 pA to the very input current that this bench reads, so they are not in the benches. The
sign-off's own mismatch row (dark_count_mismatch, ten samples at tt) is not affected.

## overload (whole circuit, two 100 nA frames, then 10 nA, extracted core)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| recovery_counts | 0 | 0 | 1 | at most 1 (overload_recovery) |
| Counts of the four frames | 127, 127, 38, 38 | 127, 127, 38, 38 | 127, 127, 32, 31 | |
| over_100na | 1 | 1 | 1 | 1 (overload_flagged) |
| over_10na | 0 | 0 | 0 | 0 (overload_cleared) |
| ngspice analysis time (minutes) | 19.6 | 18.7 | 20.8 | |

## frame_start (dark frame start, extracted core)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| start_packets | 0.476 | 0.387 | 0.491 | 0.25 to 0.75 (frame_start_level) |
| start_offset_mv | -27.5 | -23.1 | -29.8 | |
| step_mv | 57.8 | 59.7 | 60.8 | |

These are from a rerun of frame_start alone at the three crossings on commit 3ff92c8, whose bench keeps
the reference at its level but over the dump that it measures (design notes, Operating point at the
crossings); the circuits are those of commit 6115e72. The first run, with the reference at 0 V
throughout its second transient, gave 0.485, 0.393 and 0.504 packet (steps of 56.7, 58.8 and 59.1 mV).
The frame starts lowest, in packets, at ss_bcs, so dark128's mismatch samples were run there.

## packet (extracted core with its bench's loads)

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| qpkt_fc | 3.35 | 3.37 | 4.09 | |
| step_mv | 62.0 | 63.8 | 64.7 | |
| residue_pct | 4.03 | 3.67 | 4.10 | the plan's 1 %, open (review_c8_settling in signoff/pending) |
| vin_vcm_mv | 0.053 | 0.302 | 0.067 | -2 to 2 (cup_common_mode) |
| ngspice analysis time (minutes) | 15.0 | 15.7 | 15.9 | |

## Block benches

| Figure | ff_hot_lowv | ss_bcs | ff_wcs | Limit at every corner |
|---|---|---|---|---|
| integrator_loop pm_deg (extracted core) | 113.8 | 102.7 | 109.5 | at least 55 (loop_phase_margin) |
| integrator_loop pm at VINT low, high (deg) | 118.0, 113.8 | 106.8, 102.7 | 110.2, 109.5 | |
| integrator_loop gm1 (mS) | 0.540 | 0.505 | 0.484 | |
| comparator dec_10uv_ns | 1.68 | 2.96 | 1.17 | at most 4 (comparator_decision) |
| comparator trip_offset_mv | -0.58 | -0.07 | -1.00 | |
| comparator above_vdd_mv | 124.0 | 125.6 | 286.2 | open (review_c2_rail_excursion) |
| phases gap_p1_p2_ns | 1.92 | 2.64 | 1.66 | at least 0.5 (plate_a_nonoverlap) |
| phases gap_dmp_cmb_ns | 1.40 | 2.26 | 1.32 | at least 0.5 (plate_b_break_before_make) |
| phases gap_dmp_p1_ns | 1.83 | 2.48 | 1.60 | at least 0.5 (dump_ends_before_plate_a_falls) |
| phases gap_y_ns | 1.07 | 1.74 | 1.00 | at least 0.5 (feedback_plate_break_before_make) |
| phases gap_detach_rth_ns | 1.06 | 1.72 | 0.99 | at least 0.5 (detach_before_hold) |
| phases own nodes above VDD, below VSS (mV) | 81, 55 | 123, 109 | 82, 60 | open (review_c2_rail_excursion) |
| bias_startup settle_err_pct | 0 | 0 | 0 | at most 5 (bias_startup) |
| bias_startup iref_ua | 4.51 | 3.31 | 3.92 | 2 to 5 (bias_reference_current) |
| bias_startup idd_ua | 18.9 | 13.9 | 16.5 | |

Every figure with a limit at every corner meets it at the three crossings.
