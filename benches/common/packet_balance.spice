* Packet charge balance, included in the .control part of a packet deck

* The including deck sets first, count, closing_span, least_dumps and supply, and the waves vint_wave,
* dmp_wave and vcm_wave. IN, PDB and the current in vphoto are the photodiode's in every packet deck.

* sample VINT just before each decision and flag each dump
let period = 100n
let level = vector(count)
let dumped = vector(count)
let k = 0
while k < count
  let sample = (first + k)*period - 1n
  meas tran vsample find vint_wave at=$&sample
  let level[k] = vsample
  let middle = (first + k)*period + 30n
  meas tran dsample find dmp_wave at=$&middle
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
while k > count - closing_span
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
if dumps < least_dumps
  echo "only $&dumps dumps in the window"
  quit 1
end
let from = (first + start)*period - 1n
let to = (first + stop)*period - 1n
let shunt_voltage = v(in) - v(pdb)
let offset_voltage = v(in) - vcm_wave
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
