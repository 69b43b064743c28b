Packet charge and residue inside the converter's modulator

.include $ROOT/benches/common/simulator_options.spice
.param vref=0.31

* supply, clock and reference as in the whole-circuit benches
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclock clock clk 100
vreference reference 0 {vref}
rreference reference vref 50

* frame reset for the first period, released at a falling edge with the counter's output edge
* No frame ends inside the window and no overload is flagged, so these two lines stay put after it.
vframe frst_in 0 pwl(0 {vdd} 150.35n {vdd} 150.5n 0)
vover over_in 0 0

* photodiode at 12 nA
* Keep the fill well under one half, because near one half the loop alternates dump and idle and
* no period ramps without a dump on either side of it.
* Take the packet inside the converter's own modulator netlist, so that the clock resistor and the wire
* loads between the blocks are the converter's. The counter is left out, because none of its outputs
* changes inside the window, and the deck read the same packet with it (3.81 fC at tt).
cphoto in pdb 5p
rphoto in pdb 500meg
vphoto in photo 0
iphoto photo pdb pwl(0 0 10n 0 10.1n 12n)

xdut vdd 0 in pdb vref clk frst_in over_in dec over pc_modulator
.include $ROOT/spice/photocounter.spice

.tran 0.5n 13.1u 0 2n

.control
save v(vdd) v(xdut.vint) v(xdut.dmp) v(in) v(pdb) v(xdut.xcore.vcm) i(vphoto)
run

* stop unless the run reached its end
let finished = 0
meas tran supply find v(vdd) at=13.05u
if length(supply) > 0
  let finished = 1
end
if finished < 1
  echo "transient did not reach 13.05 us"
  quit 1
end

* sample VINT just before each decision and flag each dump
let period = 100n
let first = 10
let count = 120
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
meas tran diode_start find shunt_voltage at=$&from
meas tran diode_stop find shunt_voltage at=$&to
meas tran offset_mean avg offset_voltage from=$&from to=$&to
foreach m photo_charge shunt_volt_time diode_start diode_stop offset_mean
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
* The junction capacitance takes charge from IN wherever the diode voltage differs at the two ends
let charge_in = photo_charge + shunt_volt_time/500e6 + 5e-12*(diode_stop - diode_start)
let qpkt_fc = 1e15*(charge_in - feedback_cap*(level[stop] - level[start]))/dumps
let vin_vcm_mv = 1000*offset_mean

echo "qpkt_fc = $&qpkt_fc"
echo "step_mv = $&step_mv"
echo "residue_pct = $&residue_pct"
echo "vin_vcm_mv = $&vin_vcm_mv"
echo "dumps = $&dumps"
let diode_drift_uv = 1e6*(diode_stop - diode_start)
echo "diode_drift_uv = $&diode_drift_uv"

* report the analysis time for the run record
rusage time
.endc
.end
