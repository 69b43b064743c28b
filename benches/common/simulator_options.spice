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
*
* Truncation tolerance: XSPICE sets trtol to 1 in every deck that holds a code model, which the whole-
* converter benches do through the counter's bridges. The decks without one are held to the same value,
* because at ngspice's default of 7 the charge balance of the packet bench reads 4.06 fC at tt against
* 3.82 fC at 1, and the frame counts need 3.81 fC. The grid's breakpoints set most of the steps, so the
* tighter tolerance cost the model's packet deck no measurable time and the packet bench about 40 %.
.options method=gear reltol=1e-3 trtol=1
.include $ROOT/benches/common/step_control.spice
