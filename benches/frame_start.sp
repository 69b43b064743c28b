Integrator level at the frame start, in packets under VTH

.param vref=0.298

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth vthr pc_bias

* clock through a kit buffer
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
xclock clk clock vdd 0 sg13g2_buf_1

* counter outputs after RST_N rises at 120 ns, each switched after a falling edge: RESTORE through the
* first 4 settling clocks, FRST through those and two more, which clear C_f, and again in period 0
* of the first frame at 2.1 us
vframe frame 0 pwl(0 {vdd} 650.3n {vdd} 650.5n 0 2050.3n 0 2050.5n {vdd} 2150.3n {vdd} 2150.5n 0)
xframe frst frame vdd 0 sg13g2_buf_1
vrestore restoring 0 pwl(0 {vdd} 450.3n {vdd} 450.5n 0)
xrestore restore restoring vdd 0 sg13g2_buf_1

* core, comparator and phases as at top level
xcore vdd 0 in pdb vref vbp vcp vcn vint p1 p2 dmp cmb rug rugb rth rthb fb fbb pds vthr yin ycm
+ pc_core
xcmp vdd 0 vint vth ck fire pc_comparator
xphases vdd 0 clk fire frst ck p1 p2 dmp cmb rug rugb rth rthb fb fbb pds dec restore yin ycm
+ pc_phases
xdecload decn dec vdd 0 sg13g2_inv_1

* packet reference; packet_share scales it over the P2 of the decision at 2.8 us alone (2811 ns to
* 2856 ns at every corner), 1 in the first run and 0 in the second, so that the two runs share their
* operating point and every period but that one dump
.param packet_share=1
vreference reference 0 pwl(0 {vref} 2760n {vref} 2761n {vref*packet_share} 2870n {vref*packet_share}
+ 2871n {vref})
rreference reference vref 50

* photodiode on the real PDB, dark but for 8 fC from 2705 ns to 2745 ns
* VINT is read 6 periods into the frame, once PDB has returned from the frame start. The charge then
* lifts VINT about two packets, so the decision at 2.8 us fires and its packet gives the step.
cpd in pdb 5p
rpd in pdb 500meg
iph in pdb pwl(0 0 2705n 0 2705.1n 200n 2745n 200n 2745.1n 0)

.include $ROOT/benches/common/simulator_options.spice
.tran 0.5n 2.91u 0 2n

.control
save v(vint) v(vth) v(vthr) v(dmp) v(vdd)
run

* levels after the frame start has settled, and at the decision after the dump
meas tran vint_start find v(vint) at=2695n
meas tran vth_start find v(vth) at=2695n
meas tran vthr_start find v(vthr) at=2695n
meas tran vint_dumped find v(vint) at=2899n
meas tran dmp_dump find v(dmp) at=2830n
meas tran dmp_idle find v(dmp) at=2899n
meas tran supply find v(vdd) at=1u
let found = 0
if length(vint_start) > 0
  if length(vth_start) > 0
    if length(vint_dumped) > 0
      if length(dmp_idle) > 0
        let found = 1
      end
    end
  end
end
if found < 1
  echo "error: the run did not reach 2.9 us"
  quit 1
end

* one dump at 2.8 us, else the step is not one packet
if dmp_dump < 0.5*supply
  echo "error: no dump after the decision at 2.8 us"
  quit 1
end
if dmp_idle > 0.5*supply
  echo "error: DMP still high at 2.9 us"
  quit 1
end
let start_level = vint_start - vth_start
let reset_level_mv = 1000*(vthr_start - vth_start)
echo "reset_level_mv = $&reset_level_mv"
set start_level = "$&start_level"
set dumped_level = "$&vint_dumped"
let half_supply = 0.5*supply
set half_supply = "$&half_supply"

* run again with the reference at 0 V over the dump at 2.8 us, so that dump carries no packet
* The difference of the two runs at the next decision is the packet's step, free of the slow tail
* that the 8 fC still leaves on VINT there. Figures of the first run pass to the second as variables,
* because each run has its own plot. The reference keeps its level at t = 0, so the second run's
* operating point is the first's: with the reference at 0 V throughout, ngspice found no operating
* point at ss_cold (run signoff-2026-12-25-ci1). reset re-reads the deck with the new parameter and
* starts the operating point from the same guess as the first run.
alterparam packet_share=0
reset
run
meas tran vint_empty find v(vint) at=2899n
meas tran dmp_empty find v(dmp) at=2830n
let found = 0
if length(vint_empty) > 0
  if length(dmp_empty) > 0
    let found = 1
  end
end
if found < 1
  echo "error: the run without a packet did not reach 2.9 us"
  quit 1
end
if dmp_empty < $half_supply
  echo "error: no dump at 2.8 us in the run without a packet"
  quit 1
end

let start_offset_mv = 1000*$start_level
let step_mv = 1000*(vint_empty - $dumped_level)
let start_packets = -start_offset_mv/step_mv
echo "start_offset_mv = $&start_offset_mv"
echo "step_mv = $&step_mv"
echo "start_packets = $&start_packets"
rusage time
.endc
.end
