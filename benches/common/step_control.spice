* Time-step grid of the clocked decks

* ngspice ends a step on every corner of a source's waveform, starts the next one at a tenth of the
* gap to the following corner and at most doubles it from step to step, so the steps between two
* corners stay under about half their spacing. This dummy source, repeated every clock period, keeps
* the steps short where the circuit switches and leaves them to the error control elsewhere. A deck
* that includes it must start its clock rising at 0 with a 100 ns period.
*
* A latch that regenerates inside a step much longer than its time constant makes Newton diverge,
* and the kit's MOS model then returns NaN that every retry starts from ('timestep too small'). The
* comparator's time constant is 52 ps at ff_hot, 91 ps at tt and 195 ps at ss_cold, and its slowest
* decision (1 uV) comes 1.3 ns, 1.9 ns and 3.6 ns after the clock edge, so the corners are 80 ps,
* 100 ps and 200 ps apart up to those times. The DEC capture (2.8 ns to 6.2 ns after the edge), the P2
* rise and the falling edge need only gate-sized steps.
*
* corners, in ns: clock edge, comparator at ff_hot, tt and ss_cold, DEC capture, P2 rise, falling edge
vstep_grid step_grid 0 pwl(0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.48n 0 0.56n 0 0.64n 0 0.72n 0 0.8n 0
+ 0.88n 0 0.96n 0 1.04n 0 1.12n 0 1.2n 0 1.28n 0 1.36n 0 1.44n 0 1.54n 0 1.64n 0 1.74n 0 1.84n 0
+ 1.94n 0 2.04n 0 2.14n 0 2.24n 0 2.44n 0 2.64n 0 2.84n 0 3.04n 0 3.24n 0 3.44n 0 3.64n 0 3.84n 0
+ 4.04n 0 4.44n 0 4.84n 0 5.24n 0 5.64n 0 6.04n 0 6.44n 0 6.84n 0 7.24n 0 8.04n 0 8.84n 0 9.64n 0
+ 10.44n 0 11.24n 0 12.04n 0 50.5n 0 51.5n 0 52.5n 0 53.5n 0 54.5n 0 55.5n 0 56.5n 0 99.9n 0 100n 0 r=0)
