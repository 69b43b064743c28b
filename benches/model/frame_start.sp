Integrator level at the frame start for the loop model

.param vref=0.31

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth pc_bias

* clock through a kit buffer
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
xclock clk clock vdd 0 sg13g2_buf_1

* frame reset for eight periods, released after a falling edge, as the counter does after RST_N
vframe frame 0 pwl(0 {vdd} 850.3n {vdd} 850.5n 0)
xframe frst frame vdd 0 sg13g2_buf_1

* core, comparator and phases as at top level
xcore vdd 0 in pdb vref vth vbp vcp vcn vint p1 p2 dmp cmb rug rugb rth rthb fb fbb pds pc_core
xcmp vdd 0 vint vth ck fire pc_comparator
xphases vdd 0 clk fire frst ck p1 p2 dmp cmb rug rugb rth rthb fb fbb pds dec pc_phases
xdecload decn dec vdd 0 sg13g2_inv_1

* packet reference
vreference reference 0 {vref}
rreference reference vref 50

* dark photodiode on the real PDB
cpd in pdb 5p
rpd in pdb 500meg

.include $ROOT/benches/common/simulator_options.spice
.tran 0.5n 920n 0 2n

.control
save v(vint) v(vth)
run

* VINT against VTH after the reset has opened, before the first counted decision at 900 ns
meas tran vint_start find v(vint) at=895n
meas tran vth_start find v(vth) at=895n
let found = 0
if length(vint_start) > 0
  if length(vth_start) > 0
    let found = 1
  end
end
if found < 1
  echo "error: the frame start was not reached"
  quit 1
end
let start_offset_mv = 1000*(vint_start - vth_start)
echo "start_offset_mv = $&start_offset_mv"
rusage time
.endc
.end
