Cup packet of pc_core alone, from two integration slopes

.param vref=0.298
* 6 nA keeps VINT's swing over the run under about 170 mV, even with a packet of twice the size.
.param iph=6n

* supply, bias lines and comparator input
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth vthr bias_lines
.nodeset v(xbias.vn)=0.22 v(vbp)={vdd-0.55} v(vcn)=0.53 v(vcp)={vdd-0.75}
xcomparator vdd 0 vint vth comparator_input

* core with the photodiode on the real PDB
* The start switch (PDS) stays open, as in every frame that does not follow an overload.
xcore vdd 0 in pdb vref vbp vcp vcn vint p1 p2 dmp cmb rug rugb rth rthb fb fbb 0 vthr vdd 0 pc_core
vreference reference 0 {vref}
rreference reference vref 50
* Step the current on after the operating point, because the shunt alone would carry it there.
vphoto in photo 0
iph photo pdb pwl(0 0 100n 0 100.1n {iph})
cpd in pdb 5p
rpd in pdb 500meg

* plate phases through kit buffers
* P2 is high from 8 ns to 54 ns of each period and P1 from 56 ns to 106 ns, with 2 ns gaps.
vplate_a plate_a 0 pulse({vdd} 0 6n 0.1n 0.1n 49.9n 100n)
vplate_b plate_b 0 pulse(0 {vdd} 8n 0.1n 0.1n 45.9n 100n)
xp1 p1 plate_a vdd 0 sg13g2_buf_1
xp2 p2 plate_b vdd 0 sg13g2_buf_1

* dumps in periods 10 and 11, decoded as in the converter
* The enable changes 80 ns into a period, in phi1, so DMP and CMB keep their break-before-make gaps.
vdump dump_level 0 pwl(0 0 980n 0 980.1n {vdd} 1180n {vdd} 1180.1n 0)
xdump dump dump_level vdd 0 sg13g2_buf_1
xidle idle dump vdd 0 sg13g2_inv_1
xdmp dmp p2 dump vdd 0 sg13g2_and2_1
xcmb cmb p1 idle vdd 0 sg13g2_or2_1

* frame reset for the first two periods
* The OTA is in unity gain while CLK is high, C_f's output plate stays on VTH 2 ns longer and the
* feedback switch closes 4 ns after that, in the order of the converter's phases.
vreset reset_level 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
vthreshold threshold_level 0 pwl(0 {vdd} 52n {vdd} 52.1n 0 100n 0 100.1n {vdd} 152n {vdd} 152.1n 0)
vfeedback feedback_level 0 pwl(0 0 156n 0 156.1n {vdd})
xrug rug reset_level vdd 0 sg13g2_buf_1
xrugb rugb rug vdd 0 sg13g2_inv_1
xrth rth threshold_level vdd 0 sg13g2_buf_1
xrthb rthb rth vdd 0 sg13g2_inv_1
xfb fb feedback_level vdd 0 sg13g2_buf_1
xfbb fbb fb vdd 0 sg13g2_inv_1

.include $ROOT/benches/common/core_bench_loads.spice
.include $ROOT/benches/common/simulator_options.spice
.tran 0.5n 2.05u 0 0.1n

.control
save v(vdd) v(vint) v(in) v(xcore.vcm) v(dmp) i(vphoto)
run

* stop unless the run reached its end
let finished = 0
meas tran supply find v(vdd) at=2.02u
if length(supply) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 2.02 us"
  quit 1
end

* sample VINT 1 ns before each period ends, for periods 1 to 19
let period = 100n
let level = vector(21)
let k = 2
while k < 21
  let sample = k*period - 1n
  meas tran vsample find v(vint) at=$&sample
  let level[k] = vsample
  let k = k + 1
end

* count the dumps that reached plate B
let dumps = 0
let k = 0
while k < 20
  let middle = k*period + 30n
  meas tran dsample find v(dmp) at=$&middle
  if dsample gt 0.5*supply
    let dumps = dumps + 1
  end
  let k = k + 1
end
if dumps ne 2
  echo "expected 2 dumps, saw $&dumps"
  quit 1
end

* ramp per period without dumps, before the dumps (periods 6 to 9) and after them (16 to 19)
* The periods next to the reset and to the dumps are left out: PDB's replica driver takes several
* periods to return after IN steps, and the photodiode carries that return onto the summing node.
meas tran photo_current avg i(vphoto) from=200n to=2u
let ramp_before = (level[10] - level[6])/4
let ramp_after = (level[20] - level[16])/4
let ramp = (ramp_before + ramp_after)/2

* charge balance over periods 10 to 19
* Ten periods of photocharge less two packets move VINT by the change seen. C_f is the photocharge of
* one period over the ramp, so it cancels.
let photo_period = photo_current*period
let change = level[20] - level[10]
let qpkt_fc = 1e15*photo_period*(10 - change/ramp)/dumps
let feedback_ff = 1e15*photo_period/ramp
let ramp_mv = 1000*ramp
let ramp_match_pct = 100*(ramp_after - ramp_before)/ramp
let swing_mv = 1000*(level[10] - level[12])
meas tran in_mean avg v(in) from=1u to=2u
meas tran vcm_mean avg v(xcore.vcm) from=1u to=2u
let vin_vcm_mv = 1000*(in_mean - vcm_mean)

echo "qpkt_fc = $&qpkt_fc"
echo "feedback_ff = $&feedback_ff"
echo "ramp_mv = $&ramp_mv"
echo "ramp_match_pct = $&ramp_match_pct"
echo "swing_mv = $&swing_mv"
echo "vin_vcm_mv = $&vin_vcm_mv"

* report the analysis time for the run record
rusage time
.endc
.end
