Cup packet charge, integrator step and residue

.param vref=0.298
.param iph=15.5n

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth vthr pc_bias

* clock through a kit buffer
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
xclock clk clock vdd 0 sg13g2_buf_1

* restore reset for the first two periods, released after a falling edge as the counter does
* The reset closes the integrator in unity gain, so the operating point is that of a settled converter.
vframe frame 0 pwl(0 {vdd} 150.3n {vdd} 150.5n 0)
xframe frst frame vdd 0 sg13g2_buf_1
xrestore restore frame vdd 0 sg13g2_buf_1

* core, comparator and phases as at top level
xcore vdd 0 in pdb vref vbp vcp vcn vint p1 p2 dmp cmb rug rugb rth rthb fb fbb pds vthr yin ycm
+ pc_core
xcmp vdd 0 vint vth ck fire pc_comparator
xphases vdd 0 clk fire frst ck p1 p2 dmp cmb rug rugb rth rthb fb fbb pds dec restore yin ycm
+ pc_phases
xdecload decn dec vdd 0 sg13g2_inv_1

* packet reference
vreference reference 0 {vref}
rreference reference vref 50

* photodiode on the real PDB
* Step the current on at the start, because with a current in the operating point the shunt alone carries it and IN sits volts below PDB.
vphoto in photo 0
iph photo pdb pwl(0 0 100n {iph})
cpd in pdb 5p
rpd in pdb 500meg

.include $ROOT/benches/common/simulator_options.spice
.tran 0.5n 41.6u 0 2n

.control
save v(vdd) v(vint) v(dmp) v(in) v(pdb) v(xcore.vcm) i(vphoto)
run

* stop unless the run reached its end
let finished = 0
meas tran supply find v(vdd) at=41.5u
if length(supply) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 41.5 us"
  quit 1
end

* charge balance over periods 15 to 415
* 400 periods keep at least 100 dumps inside the charge-balance window with the largest packet (ss_cold)
let first = 15
let count = 400
let closing_span = 40
let least_dumps = 100
let vint_wave = v(vint)
let dmp_wave = v(dmp)
let vcm_wave = v(xcore.vcm)
.include $ROOT/benches/common/packet_balance.spice

* report the analysis time for the run record
rusage time
.endc
.end
