# make crossings, 2026-12-25

`make crossings` on commit 6115e72, on one 8-core machine beside no other simulation until the last
ten minutes (the mismatch samples shared the cores with the start of a CI run):

    signoff sim benches/long/crossings.toml frame_start frame128 dark128 overload packet integrator_loop comparator phases bias_startup --corner ff_hot_lowv,ss_bcs,ff_wcs --samples 0 -j 6 --out build/crossings
    signoff sim benches/long/crossings.toml dark128 --corner ss_bcs --samples 10 -j 6 --out build/crossings_mismatch

The second line was started by hand: the first exited 1 on the typical-only row fullscale_fill_typ, which
stopped make before it, and the Makefile now runs the mismatch samples whatever that exit status is.

signoff_sim.log and signoff_sim_mismatch.log are the two commands' printed output, kept as they were.
The tables of figures, held to the every-corner limits, are in doc/crossings.md.

signoff_sim_frame_start.log is the output of a rerun of frame_start alone on commit 3ff92c8, whose
bench no longer runs its second transient with the reference at 0 V throughout:

    signoff sim benches/long/crossings.toml frame_start --corner ff_hot_lowv,ss_bcs,ff_wcs --samples 0 -j 3 --out build/crossings_fs
