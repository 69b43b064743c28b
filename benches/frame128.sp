Whole converter, five 128-clock frames at 1, 4, 8, 16 and 31 nA
.include $ROOT/benches/common/whole_circuit.spice

* photocurrent, one input for each frame, changed while the integrator is in reset
* It starts from zero, because a current in the operating point would flow through the 500 Mohm shunt.
iphoto in pdb pwl(0 0 10n 0 10.1n 1n 14.9u 1n 14.905u 4n 27.7u 4n 27.705u 8n 40.5u 8n 40.505u 16n
+ 53.3u 16n 53.305u 31n)

.tran 0.5n 66.1u 0 2n

.control
save v(supply) v(vref) v(in) v(xdut.xmodulator.vint) v(xdut.xmodulator.xcore.vcm) v(xdut.xmodulator.dmp) v(xdut.xmodulator.xcore.pa) v(xdut.xmodulator.xcore.pb) i(vsupply) v(over) v(count9) v(count8)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
run
meas tran supply_v find v(supply) at=1u

* frames
compose inputs values 1 4 8 16 31
let frames = 5
let distinct_inputs = 1
.include $ROOT/benches/common/read_frames.spice

* input offset against the cup's common-mode line, over the 8 nA frame
meas tran in_mean avg v(in) from=27.8u to=40.5u
meas tran vcm_mean avg v(xdut.xmodulator.xcore.vcm) from=27.8u to=40.5u
let vin_vcm_mv = 1000*(in_mean - vcm_mean)
echo "vin_vcm_mv = $&vin_vcm_mv"

* supply power over the five frames
meas tran supply_current avg i(vsupply) from=2.1u to=66.1u
let power_mw = -1000*supply_current*supply_v
echo "power_mw = $&power_mw"

* report the analysis time for the run record
rusage time
.endc
.end
