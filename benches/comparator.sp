Comparator decision time and supply current

* supply, with the comparator on its own meter
vsup vdd 0 {vdd}
vmeter vdd vdd_comp 0

* clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 29.5n 60n)
xclock ck clk_src vdd 0 sg13g2_buf_1

* threshold line, a resistive divider with its decoupling
vth th_src 0 {0.455*vdd}
rth th_src inn 400k
cth inn 0 5p

* integrator output, high impedance with its load
* The overdrive is set on its own source in series, because alter passes only six digits.
vint int_src 0 dc {0.455*vdd}
vshift int_shift int_src dc 0
vtoggle int_mid int_shift dc 0
rint int_mid inp 1meg
cint inp 0 45f
vsense inp inp_pin 0

xcomp vdd_comp 0 inp_pin inn ck fire pc_comparator
xload fire_n fire vdd 0 sg13g2_inv_1

* Force the latch state until 2 ns so that every run starts from the opposite decision.
vpreset preset 0 dc 0
vpreset_gate preset_gate 0 pwl(0 1 2n 1 2.1n 0)
spreset fire preset preset_gate 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Tight tolerances keep the simulator's own error well under the 1 uV overdrive.
.csparam supply={vdd}
.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-16
.save v(fire) v(ck) v(inp) i(vmeter) i(vsense)
* internal nodes, for the rail excursion in the supply current run
.save v(xcomp.amp_n) v(xcomp.amp_p) v(xcomp.source) v(xcomp.int_a) v(xcomp.int_b) v(xcomp.tail) v(xcomp.top) v(xcomp.out_a) v(xcomp.out_b) v(xcomp.clk_b) v(xcomp.set_n) v(xcomp.reset_n) v(xcomp.fire_b)

.control
set noaskquit
let half = 0.5*supply

* find the trip point, once from each latch state
let direction = 0
while direction < 2
  let start = direction*supply
  alter vpreset dc = $&start
  let low = -25m
  let high = 25m
  let step = 0
  while step < 25
    let mid = 0.5*(low + high)
    alter vshift dc = $&mid
    tran 5p 20n 0 20p
    meas tran fire_end find v(fire) at=19n
    set fire_end = "$&fire_end"
    setplot const
    destroy all
    if $fire_end > half
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  if direction = 0
    let trip_up = 0.5*(low + high)
    let offset_uv = trip_up*1e6
    echo "trip point for a rising FIRE: $&offset_uv uV"
  else
    let trip_down = 0.5*(low + high)
    let offset_uv = trip_down*1e6
    echo "trip point for a falling FIRE: $&offset_uv uV"
  end
  if abs(0.5*(low + high)) > 24m
    echo "error: trip point outside the search range"
    quit 1
  end
  let direction = direction + 1
end

* time each decision from the clock edge to FIRE settled, both signs
let overdrive = vector(3)
let overdrive[0] = 1m
let overdrive[1] = 10u
let overdrive[2] = 1u
let decision = vector(6)
let kick = 0
let index = 0
while index < 6
  let level = overdrive[index % 3]
  if index < 3
    let start = 0
    let input = trip_up + level
  else
    let start = supply
    let input = trip_down - level
  end
  alter vpreset dc = $&start
  alter vshift dc = $&input
  tran 5p 20n 0 10p
  let clock_edge = 0
  let fire_edge = 0
  meas tran clock_edge when v(ck)=$&half rise=1
  if index < 3
    let settled = 0.9*supply
    meas tran fire_edge when v(fire)=$&settled rise=1
  else
    let settled = 0.1*supply
    meas tran fire_edge when v(fire)=$&settled fall=1
  end
  meas tran inp_before find v(inp) at=5n
  meas tran inp_low min v(inp) from=5n to=20n
  meas tran inp_high max v(inp) from=5n to=20n
  let span = (fire_edge - clock_edge)*(clock_edge gt 0)
  let kick_now = max(abs(inp_low - inp_before), abs(inp_high - inp_before))
  set span = "$&span"
  set kick_now = "$&kick_now"
  setplot const
  destroy all
  if $span <= 0
    echo "error: no decision at $&level V overdrive"
    quit 1
  end
  let decision[index] = $span
  if $kick_now > kick
    let kick = $kick_now
  end
  let shown = decision[index]*1e9
  echo "decision at $&level V overdrive, run $&index: $&shown ns"
  let index = index + 1
end

* keep the slower sign at each overdrive
let slow = vector(3)
let index = 0
while index < 3
  let slow[index] = max(decision[index], decision[index + 3])
  let index = index + 1
end

* fit the regeneration time constant against ln(overdrive)
let x = ln(overdrive)
let x_mean = mean(x)
let t_mean = mean(slow)
let tau = -mean((x - x_mean)*(slow - t_mean))/mean((x - x_mean)*(x - x_mean))

* measure the input capacitance in reset
alter vpreset dc = 0
alter vint ac = 1
ac lin 1 1meg 1meg
let cin_now = abs(imag(i(vsense)/v(inp)))/(2*pi*1meg)
set cin_now = "$&cin_now"
setplot const
destroy all
let cin = $cin_now
alter vint ac = 0
echo "input capacitance measured"

* average supply current at 10 MHz, FIRE toggling every period
alter @vclk[pulse] = [ 0 $&supply 5n 0.5n 0.5n 49.5n 100n ]
alter @vtoggle[pulse] = [ -10m 10m 0 1n 1n 99n 200n ]
alter vshift dc = $&trip_up
tran 10p 1.01u
let fourth_rise = 0
meas tran supply_current avg i(vmeter) from=205n to=1005n
meas tran fourth_rise when v(fire)=$&half rise=4
set supply_current = "$&supply_current"
set fourth_rise = "$&fourth_rise"
* worst excursion of the comparator's own nodes above VDD and below VSS while FIRE toggles
let above = -1
let below = -1
let late_window = time ge 205n
foreach node xcomp.amp_n xcomp.amp_p xcomp.source xcomp.int_a xcomp.int_b xcomp.tail xcomp.top xcomp.out_a xcomp.out_b xcomp.clk_b xcomp.set_n xcomp.reset_n xcomp.fire_b fire
  let above = max(above, vecmax(v($node)*late_window) - supply)
  let below = max(below, -vecmin(v($node)*late_window))
end
set above_now = "$&above"
set below_now = "$&below"
setplot const
destroy all
if $fourth_rise <= 0
  echo "error: FIRE did not toggle in the supply current run"
  quit 1
end
echo "supply current measured"

* report
let dec_1mv_ns = slow[0]*1e9
let dec_10uv_ns = slow[1]*1e9
let dec_1uv_ns = slow[2]*1e9
let tau_regen_ps = tau*1e12
let comparator_ua = $supply_current*1e6
let trip_offset_mv = 0.5*(trip_up + trip_down)*1e3
let hysteresis_uv = (trip_down - trip_up)*1e6
let kickback_mv = kick*1e3
let above_vdd_mv = 1000*$above_now
let below_vss_mv = 1000*$below_now
let cin_ff = cin*1e15
echo "dec_1mv_ns = $&dec_1mv_ns"
echo "dec_10uv_ns = $&dec_10uv_ns"
echo "dec_1uv_ns = $&dec_1uv_ns"
echo "tau_regen_ps = $&tau_regen_ps"
echo "comparator_ua = $&comparator_ua"
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_uv = $&hysteresis_uv"
echo "kickback_mv = $&kickback_mv"
echo "cin_ff = $&cin_ff"
echo "above_vdd_mv = $&above_vdd_mv"
echo "below_vss_mv = $&below_vss_mv"

* report the analysis time for the run record
rusage time
.endc
.end
