* Read each frame of a whole-circuit run
* Expects the vectors inputs (nA of each frame), frames and supply_v. Prints count, dumps, vint_end and
* over lines for each frame, read from the pins once DONE has loaded them, and the worst count and
* worst dump difference over the frames, and keeps frame_counts and frame_overs for the deck.
* The counter settles the integrator for 20 clocks after RST_N rises at 120 ns, so period 0 of the
* first frame starts at the rising clock edge of 2.1 us. A frame that sets OVER is followed by 8
* recovery clocks.
let first_start = 2.1u
let frame_length = 12.8u
let recovery_length = 0.8u
let half_supply = 0.5*supply_v

* frame starts, each read from the OVER flag of the frame before it
let frame_starts = vector(frames + 1)*0
let start = first_start
let frame = 0
while frame < frames
  let frame_starts[frame] = start
  let loaded = start + 12.79u
  meas tran over_level find v(over) at=$&loaded
  let start = start + frame_length + recovery_length*(over_level gt half_supply)
  let frame = frame + 1
end

* packets delivered: the charge that each DMP pulse moves from plate B of the cup through the dump
* switch, in packets, from the change of the plate voltages over the pulse
* DMP only marks the pulse. A pulse counts where more than half a packet passed, so a dump switch
* that stays open, an open cup or a missing reference is not counted. Plate A starts to rise a gate
* delay before DMP does, while plate B floats, so the plates are read 1 ns before DMP rises.
let plates = v(xdut.xmodulator.xcore.pa) - v(xdut.xmodulator.xcore.pb)
let dump = v(xdut.xmodulator.dmp) gt half_supply
let points = length(time)
* Round the number of pulses, as the mean times the length can fall just short of a whole number.
let pulses = floor(mean((dump[1,points-1] - dump[0,points-2]) gt 0.5)*(points-1) + 0.5)
meas tran reference find v(vref) at=1u
let frame_packets = vector(frames + 1)*0
let packet_smallest = 0
let pulse_uncounted_largest = 0
let packets_all = 0
let pulse = 1
while pulse <= pulses
  meas tran pulse_start when v(xdut.xmodulator.dmp)=$&half_supply rise=$&pulse
  meas tran pulse_end when v(xdut.xmodulator.dmp)=$&half_supply fall=1 td=$&pulse_start
  let before = pulse_start - 1n
  meas tran plates_start find plates at=$&before
  meas tran plates_end find plates at=$&pulse_end
  let charge = (plates_end - plates_start)/reference
  let in_frame = 0
  let candidate = 0
  while candidate < frames
    let into = pulse_start - frame_starts[candidate]
    let inside = (into ge 100n)*(into lt frame_length)
    if inside
      let in_frame = 1
      let frame = candidate
    end
    let candidate = candidate + 1
  end
  if in_frame
    if charge gt 0.5
      let frame_packets[frame] = frame_packets[frame] + 1
      if (packets_all eq 0) | (charge lt packet_smallest)
        let packet_smallest = charge
      end
      let packets_all = packets_all + 1
    else
      let pulse_uncounted_largest = 0.5*(pulse_uncounted_largest + charge + abs(pulse_uncounted_largest - charge))
    end
  end
  let pulse = pulse + 1
end
if packets_all gt 0
  echo "packet_smallest = $&packet_smallest"
end
echo "pulse_uncounted_largest = $&pulse_uncounted_largest"

let frame_counts = vector(frames)*0
let frame_overs = vector(frames)*0
let count_worst = 0
let dump_diff_worst = 0
let frame = 0
while frame < frames
  let start = frame_starts[frame]
  let loaded = start + 12.79u
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(count{$&bit}) at=$&loaded
    let code = 2*code + (level gt half_supply)
    let bit = bit - 1
  end
  meas tran over_level find v(over) at=$&loaded
  meas tran vint_end find v(xdut.xmodulator.vint) at=$&loaded
  let dumps = frame_packets[frame]
  let vint_end_mv = 1000*vint_end
  let overload = over_level gt half_supply
  let difference = abs(dumps - code)
  let frame_counts[frame] = code
  let frame_overs[frame] = overload
  let count_worst = 0.5*(count_worst + code + abs(count_worst - code))
  let dump_diff_worst = 0.5*(dump_diff_worst + difference + abs(dump_diff_worst - difference))

  * name frames by their input where the inputs differ, else by their place
  if distinct_inputs
    let label = inputs[frame]
    echo "count_{$&label}na = $&code"
    echo "dumps_{$&label}na = $&dumps"
    echo "vint_end_{$&label}na_mv = $&vint_end_mv"
    echo "over_{$&label}na = $&overload"
  else
    echo "count_frame{$&frame} = $&code"
    echo "dumps_frame{$&frame} = $&dumps"
    echo "vint_end_frame{$&frame}_mv = $&vint_end_mv"
    echo "over_frame{$&frame} = $&overload"
  end
  let frame = frame + 1
end
