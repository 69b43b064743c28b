Comparator trip points for the loop model

* supply
vsup vdd 0 {vdd}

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
rint int_shift inp 1meg
cint inp 0 45f

xcomp vdd 0 inp inn ck fire pc_comparator
xload fire_n fire vdd 0 sg13g2_inv_1

* Force the latch state until 2 ns so that every run starts from the opposite decision.
vpreset preset 0 dc 0
vpreset_gate preset_gate 0 pwl(0 1 2n 1 2.1n 0)
spreset fire preset preset_gate 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.csparam supply={vdd}
.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-16
.save v(fire)

.control
set noaskquit
let half = 0.5*supply

* bisect the trip point, once from each latch state, to about 1 uV
let direction = 0
let trips = vector(2)
while direction < 2
  let start = direction*supply
  alter vpreset dc = $&start
  let low = -25m
  let high = 25m
  let step = 0
  while step < 16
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
  if abs(0.5*(low + high)) > 24m
    echo "error: trip point outside the search range"
    quit 1
  end
  let trips[direction] = 0.5*(low + high)
  let direction = direction + 1
end

let trip_up_mv = trips[0]*1e3
let trip_down_mv = trips[1]*1e3
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
rusage time
.endc
.end
