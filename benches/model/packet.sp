Packet charge and residue inside a converter frame

.include $ROOT/benches/common/simulator_options.spice
.param vref=0.31

* supply, clock, reference and reset as in the whole-circuit benches
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clock clk 100
vreference reference 0 {vref}
rreference reference vref 50
vreset reset 0 pwl(0 0 120n 0 120.5n {vdd})
rreset reset rst_n 1k

* 1024-clock frame, so that no frame reset falls inside the window
rframe_sel frame_sel vdd 1k

* photodiode at 12 nA
* Keep the fill well under one half, because near one half the loop alternates dump and idle and
* no period ramps without a dump on either side of it.
* Take the packet inside the converter, because a bench of the blocks alone reads it about 6 % high
* (4.06 fC against 3.81 fC at tt). The clock resistor and the wire loads between the blocks account for
* most of the difference.
cphoto in pdb 5p
rphoto in pdb 500meg
vphoto in photo 0
iphoto photo pdb pwl(0 0 10n 0 10.1n 12n)

xdut vdd 0 in pdb vref clk rst_n frame_sel count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 done over photocounter
.include $ROOT/spice/photocounter.spice

.tran 0.5n 15.1u 0 2n

.control
save v(vdd) v(xdut.vint) v(xdut.dmp) v(in) v(pdb) v(xdut.xcore.vcm) i(vphoto)
run

* stop unless the run reached its end
let finished = 0
meas tran supply find v(vdd) at=15.05u
if length(supply) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 15.05 us"
  quit 1
end

* sample VINT just before each decision and flag each dump
let period = 100n
let first = 20
let count = 130
let level = vector(count)
let dumped = vector(count)
let k = 0
while k < count
  let sample = (first + k)*period - 1n
  meas tran vsample find v(xdut.vint) at=$&sample
  let level[k] = vsample
  let middle = (first + k)*period + 30n
  meas tran dsample find v(xdut.dmp) at=$&middle
  let dumped[k] = dsample gt (0.5*supply)
  let k = k + 1
end

* separate the step and its residue by the pattern of the last two periods
let ramp_sum = 0
let ramp_count = 0
let after_dump_sum = 0
let after_dump_count = 0
let dump_sum = 0
let dump_count = 0
let k = 1
while k < count - 1
  let change = level[k+1] - level[k]
  if dumped[k-1] < 0.5
    if dumped[k] < 0.5
      let ramp_sum = ramp_sum + change
      let ramp_count = ramp_count + 1
    else
      let dump_sum = dump_sum + change
      let dump_count = dump_count + 1
    end
  else
    if dumped[k] < 0.5
      let after_dump_sum = after_dump_sum + change
      let after_dump_count = after_dump_count + 1
    end
  end
  let k = k + 1
end
if min(ramp_count, min(after_dump_count, dump_count)) < 5
  echo "too few periods of each pattern to separate step and residue"
  quit 1
end
let ramp = ramp_sum/ramp_count
let carried = ramp - after_dump_sum/after_dump_count
let settled = ramp - dump_sum/dump_count
let step_mv = 1000*(settled + carried)
let residue_pct = 100*carried/(settled + carried)

* charge balance between two dumps that follow an idle period
let start = -1
let k = 1
while k < count
  if start < 0
    if dumped[k] gt dumped[k-1]
      let start = k
    end
  end
  let k = k + 1
end
if start < 0
  echo "no dump found in the window"
  quit 1
end
let stop = -1
let best = 1
let k = count - 1
while k > count - 30
  if dumped[k] gt dumped[k-1]
    let offset = abs(level[k] - level[start])
    if offset < best
      let best = offset
      let stop = k
    end
  end
  let k = k - 1
end
if stop < 0
  echo "no closing dump found in the window"
  quit 1
end
let dumps = 0
let k = start
while k < stop
  let dumps = dumps + dumped[k]
  let k = k + 1
end
if dumps < 25
  echo "only $&dumps dumps in the window"
  quit 1
end
let from = (first + start)*period - 1n
let to = (first + stop)*period - 1n
let shunt_voltage = v(in) - v(pdb)
let offset_voltage = v(in) - v(xdut.xcore.vcm)
meas tran photo_charge integ i(vphoto) from=$&from to=$&to
meas tran shunt_volt_time integ shunt_voltage from=$&from to=$&to
meas tran offset_mean avg offset_voltage from=$&from to=$&to
foreach m photo_charge shunt_volt_time offset_mean
  let found = 0
  if length($m) > 0
    let found = 1
  end
  if found < 1
    echo "measurement $m failed"
    quit 1
  end
end

* packet from the charge balance, C_f from its drawn size
let feedback_cap = 48.2e-15
let charge_in = photo_charge + shunt_volt_time/500e6
let qpkt_fc = 1e15*(charge_in - feedback_cap*(level[stop] - level[start]))/dumps
let vin_vcm_mv = 1000*offset_mean

echo "qpkt_fc = $&qpkt_fc"
echo "step_mv = $&step_mv"
echo "residue_pct = $&residue_pct"
echo "vin_vcm_mv = $&vin_vcm_mv"
echo "dumps = $&dumps"

* report the analysis time for the run record
rusage time
.endc
.end
