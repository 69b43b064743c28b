* Simulator options of every transient bench of the whole converter and of the packet bench, stated once
*
* Gear integration of order 2: the trapezoidal rule rings on the switched capacitors and stopped sooner.
* reltol stays at ngspice's default of 1e-3; the counts come from packets of 3.7 fC, far above the
* tolerance of the charge balance.
*
* Time step: every such deck caps the step at 0.1 ns (the fourth field of its .tran line). ngspice
* retries a rejected step from the last Newton iterate, and the kit's compiled MOS model (PSP through
* OSDI) has no voltage limiting, so one Newton attempt that diverges to NaN ends the run with 'timestep
* too small' (first-cut review C1; the design notes give the mechanism). Newton diverges when a gate or
* latch switches inside a step several times longer than its own transition; with a 0.2 ns cap that
* happened once in 5 us to 50 us of simulated time, with 0.1 ns no frame128 copy has stopped yet. The cap
* also resolves the comparator's regeneration (tens of picoseconds per e-fold) no worse than 0.2 ns did.
* It costs about 50 minutes of one core for frame128.
.options method=gear reltol=1e-3
