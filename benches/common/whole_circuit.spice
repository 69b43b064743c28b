* Bench around the whole converter

.include $ROOT/benches/common/simulator_options.spice

* packet reference, one value at every corner
.param vref=0.298

* supply, clock and reference from the bench
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clock clk 100
vreference reference 0 {vref}
rreference reference vref 50

* counter reset for the first 120 ns, as a user applies it, and 128-clock frames
* The counter takes 20 more clocks to settle the integrator, so the first frame starts at 2.1 us.
vreset reset 0 pwl(0 0 120n 0 120.5n {vdd})
rreset reset rst_n 1k
rframe_sel frame_sel 0 1k

* photodiode junction and shunt, the current source is the bench's own
cphoto in pdb 5p
rphoto in pdb 500meg

xdut vdd 0 in pdb vref clk rst_n frame_sel count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 done over photocounter

* next-stage loads on the outputs
xload9 count9 0 cparasitic C=5f
xload8 count8 0 cparasitic C=5f
xload7 count7 0 cparasitic C=5f
xload6 count6 0 cparasitic C=5f
xload5 count5 0 cparasitic C=5f
xload4 count4 0 cparasitic C=5f
xload3 count3 0 cparasitic C=5f
xload2 count2 0 cparasitic C=5f
xload1 count1 0 cparasitic C=5f
xload0 count0 0 cparasitic C=5f
xload_done done 0 cparasitic C=5f
xload_over over 0 cparasitic C=5f

.include $ROOT/spice/photocounter.spice
