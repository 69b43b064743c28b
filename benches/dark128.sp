Whole converter in the dark, one 128-clock frame
.include $ROOT/benches/common/whole_circuit.spice

* no photocurrent, the shunt and junction stay
iphoto in pdb 0

.tran 0.5n 14.9u 0 2n

.control
save v(supply) v(vref) v(in) v(pdb) v(xdut.xmodulator.vint) v(xdut.xmodulator.dmp) v(xdut.xmodulator.xcore.pa) v(xdut.xmodulator.xcore.pb) v(over) v(count9) v(count8) v(count7) v(count6) v(count5)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
run
meas tran supply_v find v(supply) at=1u

* frames
compose inputs values 0
let frames = 1
let distinct_inputs = 0
.include $ROOT/benches/common/read_frames.spice
echo "dark_counts = $&count_worst"
echo "dump_count_diff = $&dump_diff_worst"
echo "vint_end_mv = $&vint_end_mv"

* the photodiode's voltage, PDB less IN, early and late in the frame: its change times the 5 pF junction
* is charge that the converter counts, and its sign sets the shunt current's
let pdb_in = v(pdb) - v(in)
meas tran pdb_in_early avg pdb_in from=2.3u to=2.5u
meas tran pdb_in_late avg pdb_in from=14.6u to=14.8u
let pdb_in_early_mv = 1000*pdb_in_early
let pdb_in_late_mv = 1000*pdb_in_late
echo "pdb_in_early_mv = $&pdb_in_early_mv"
echo "pdb_in_late_mv = $&pdb_in_late_mv"

* input offset current in the dark: the drift of VINT over the frame on the drawn C_f (48.2 fF)
* A positive current flows out of IN, as the photocurrent does, and raises VINT.
meas tran vint_early find v(xdut.xmodulator.vint) at=2.7u
meas tran vint_late find v(xdut.xmodulator.vint) at=14.7u
let offset_current_pa = 1e12*48.2e-15*(vint_late - vint_early)/12u
echo "offset_current_pa = $&offset_current_pa"

* report the analysis time for the run record
rusage time
.endc
.end
