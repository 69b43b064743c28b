Whole converter after an overload, two 100 nA frames, then two 10 nA frames
.include $ROOT/benches/common/whole_circuit.spice

* photocurrent above full scale, then a steady 10 nA from the recovery clocks after the second frame
* The frames start at 2.1 us, 15.7 us (after 8 recovery clocks), 29.3 us and 42.1 us. The current
* starts from zero, because a current in the operating point would flow through the 500 Mohm shunt.
iphoto in pdb pwl(0 0 10n 0 10.1n 100n 28.6u 100n 28.605u 10n)

.tran 0.5n 54.95u 0 2n

.control
save v(supply) v(vref) v(xdut.xmodulator.vint) v(xdut.xmodulator.dmp) v(xdut.xmodulator.xcore.pa) v(xdut.xmodulator.xcore.pb) v(over) v(count9) v(count8) v(count7) v(count6) v(count5)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
run
meas tran supply_v find v(supply) at=1u

* frames
compose inputs values 100 100 10 10
let frames = 4
let distinct_inputs = 0
.include $ROOT/benches/common/read_frames.spice

* first 10 nA frame against the steady one, and the overload flags
let recovery_counts = abs(frame_counts[2] - frame_counts[3])
let over_100na = frame_overs[1]
let over_10na = frame_overs[2]
echo "recovery_counts = $&recovery_counts"
echo "over_100na = $&over_100na"
echo "over_10na = $&over_10na"
echo "dump_count_diff = $&dump_diff_worst"

* report the analysis time for the run record
rusage time
.endc
.end
