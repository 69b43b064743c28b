* Simulator options of every transient bench of the whole converter and of the packet bench, stated once
*
* Gear integration of order 2: the trapezoidal rule rings on the switched capacitors and stopped sooner.
* reltol stays at ngspice's default of 1e-3; the counts come from packets of 3.7 fC, far above the
* tolerance of the charge balance.
*
* Time step: the grid of step_control.spice keeps the step short wherever a latch or gate switches, and
* the fourth field of each .tran line caps it at 2 ns in the quiet rest of the period. ngspice retries
* a rejected step from the last Newton iterate, and the kit's compiled MOS model (PSP through OSDI) has
* no voltage limiting, so one Newton attempt that diverges to NaN ends the run with 'timestep too small'
* (first-cut review C1; the design notes give the mechanism).
.options method=gear reltol=1e-3
.include $ROOT/benches/common/step_control.spice
