Whole converter, one 1024-clock frame at one input
.include $ROOT/benches/common/whole_circuit.spice

* photocurrent in nA, one run for each input
.param iin=16
iphoto in pdb pwl(0 0 10n 0 10.1n {iin*1n})

* FRAME_SEL held high against the bench's pull-down, so the first frame after reset is 1024 clocks
vframe_high frame_sel 0 {vdd}

.tran 0.5n 104.6u 0 2n

.control
save v(supply) v(xdut.xmodulator.vint) v(over) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4)
+ v(count3) v(count2) v(count1) v(count0)
run

* stop unless the run reached its end
meas tran supply_v find v(supply) at=104.55u
let finished = 0
if length(supply_v) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 104.55 us"
  quit 1
end

* read COUNT once the frame from 2.1 us to 104.5 us has loaded it
let half_supply = 0.5*supply_v
let loaded = 2.1u + 102.39u
let code = 0
let bit = 9
while bit >= 0
  meas tran level find v(count{$&bit}) at=$&loaded
  let code = 2*code + (level gt half_supply)
  let bit = bit - 1
end
meas tran over_level find v(over) at=$&loaded
meas tran vint_end find v(xdut.xmodulator.vint) at=$&loaded
let vint_end_mv = 1000*vint_end
let overload = over_level gt half_supply
echo "count_1024 = $&code"
echo "vint_end_mv = $&vint_end_mv"
echo "over = $&overload"

* report the analysis time for the run record
rusage time
.endc
.end
