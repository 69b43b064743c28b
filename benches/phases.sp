Switch-control phases: gaps, orders and supply current

* supply, with the phases block on its own meter
vsup vdd 0 {vdd}
vmeter vdd vdd_phases 0

* 10 MHz clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n)
xclock clk clk_src vdd 0 sg13g2_buf_1

* FIRE changes 1.5 ns after each rising edge, 1101011011010 over periods 0 to 12
vfire fire_src 0 pwl(0 {vdd} 206.5n {vdd} 207n 0 306.5n 0 307n {vdd} 406.5n {vdd} 407n 0
+ 506.5n 0 507n {vdd} 706.5n {vdd} 707n 0 806.5n 0 807n {vdd} 1006.5n {vdd} 1007n 0
+ 1106.5n 0 1107n {vdd} 1206.5n {vdd} 1207n 0)
xfire fire fire_src vdd 0 sg13g2_buf_1

* FRST for periods 3 and 9, switched just after the falling clock edge as the counter does
vfrst frst_src 0 pwl(0 0 255.3n 0 255.5n {vdd} 355.3n {vdd} 355.5n 0 855.3n 0 855.5n {vdd} 955.3n {vdd} 955.5n 0)
xfrst frst frst_src vdd 0 sg13g2_buf_1

* RESTORE with FRST in period 3 only, so period 3 is a restore period and period 9 a frame start
vrestore restore_src 0 pwl(0 0 255.3n 0 255.5n {vdd} 355.3n {vdd} 355.5n 0)
xrestore restore restore_src vdd 0 sg13g2_buf_1

xphases vdd_phases 0 clk fire frst ck p1 p2 dmp cmb rug rugb rth rthb fb fbb pds dec restore yin ycm
+ pc_phases

* switch gate loads
cck ck 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cdmp dmp 0 10f
ccmb cmb 0 10f
crug rug 0 10f
crugb rugb 0 10f
crth rth 0 10f
crthb rthb 0 10f
cfb fb 0 10f
cfbb fbb 0 10f
cpds pds 0 10f
cdec dec 0 10f
cyin yin 0 10f
cycm ycm 0 10f

.csparam supply={vdd}
.options method=gear reltol=1e-4
.save v(clk) v(ck) v(p1) v(p2) v(dmp) v(cmb) v(rug) v(rugb) v(rth) v(rthb) v(fb) v(fbb) v(pds) v(dec)
+ v(yin) v(ycm) v(xphases.dec_clock) i(vmeter)
* every internal node of the block, for the rail excursion
.save v(xphases.capture_ramp) v(xphases.dec_clock) v(xphases.dec_clock_n) v(xphases.dec_in)
+ v(xphases.master) v(xphases.master_n) v(xphases.master_fb) v(xphases.slave) v(xphases.slave_fb)
+ v(xphases.settle_ramp) v(xphases.settled) v(xphases.guard_ramp) v(xphases.guard) v(xphases.rug_n)
+ v(xphases.rth_ramp) v(xphases.fb_ramp) v(xphases.start_ramp) v(xphases.rth_restore) v(xphases.restoring)
+ v(xphases.detach) v(xphases.detach_ramp) v(xphases.detach_late)

.control
set noaskquit
tran 50p 1.3u
echo "transient done"
let half = 0.5*supply
let high_level = 0.9*supply
let low_level = 0.1*supply

* expected DEC in every period: FIRE pattern with periods 3 and 9 masked by FRST
let expected = 0*vector(13)
let expected[0] = 1
let expected[1] = 1
let expected[5] = 1
let expected[6] = 1
let expected[8] = 1
let expected[11] = 1

let gap_p1_p2 = 1
let gap_dmp_cmb = 1
let gap_dmp_p1 = 1
let dec_setup = 1
let dec_clock = 1
let failures = 0

* walk the periods after the first, where the flip-flop has a defined state
let period = 1
while period < 13
  let start = period*100n
  let late = start + 30n
  let mid = start + 50n
  let t_clk = -1
  let t_decclk = -1
  let t_p1_fall = -1
  let t_p2_rise = -1
  let t_p2_fall = -1
  let t_p1_rise = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_decclk when v(xphases.dec_clock)=$&half rise=1 td=$&start
  meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&start
  meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&late
  meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&late
  meas tran dec_mid find v(dec) at=$&mid
  if t_clk < 0 or t_decclk < 0 or t_p1_fall < 0 or t_p2_rise < 0 or t_p2_fall < 0 or t_p1_rise < 0
    echo "error: missing clock or phase edge in period $&period"
    quit 1
  end
  let gap_p1_p2 = min(gap_p1_p2, min(t_p2_rise - t_p1_fall, t_p1_rise - t_p2_fall))
  let dec_clock = min(dec_clock, t_decclk - t_clk)
  let dec_value = dec_mid gt half
  if dec_value <> expected[period]
    echo "error: DEC is $&dec_value in period $&period"
    let failures = failures + 1
  end

  * DEC edge against the P2 edge that follows
  if expected[period] <> expected[period - 1]
    let t_dec = -1
    if expected[period] = 1
      meas tran t_dec when v(dec)=$&high_level rise=1 td=$&start
    else
      meas tran t_dec when v(dec)=$&low_level fall=1 td=$&start
    end
    if t_dec < 0
      echo "error: missing DEC edge in period $&period"
      quit 1
    end
    let dec_setup = min(dec_setup, t_p2_rise - t_dec)
  end

  * plate B switches in a dump period
  if expected[period] = 1
    let t_cmb_fall = -1
    let t_dmp_rise = -1
    let t_dmp_fall = -1
    let t_cmb_rise = -1
    meas tran t_cmb_fall when v(cmb)=$&half fall=1 td=$&start
    meas tran t_dmp_rise when v(dmp)=$&half rise=1 td=$&start
    meas tran t_dmp_fall when v(dmp)=$&half fall=1 td=$&late
    meas tran t_cmb_rise when v(cmb)=$&half rise=1 td=$&late
    if t_cmb_fall < 0 or t_dmp_rise < 0 or t_dmp_fall < 0 or t_cmb_rise < 0
      echo "error: missing DMP or CMB edge in period $&period"
      quit 1
    end
    let gap_dmp_cmb = min(gap_dmp_cmb, min(t_dmp_rise - t_cmb_fall, t_cmb_rise - t_dmp_fall))
    let gap_dmp_p1 = min(gap_dmp_p1, t_p1_rise - t_dmp_fall)
  end
  let period = period + 1
end
echo "periods checked"

* overlap anywhere in the run voids the edge gaps
let window = time ge 100n
let both_phases = window*(v(p1) gt half)*(v(p2) gt half)
let both_plates = window*(v(dmp) gt half)*(v(cmb) gt half)
if vecmax(both_phases) > 0
  echo "error: P1 and P2 overlap"
  let gap_p1_p2 = -1
end
if vecmax(both_plates) > 0
  echo "error: DMP and CMB overlap"
  let gap_dmp_cmb = -1
end

* reset switches in the restore period
let gap_rug_rth = 1
let gap_rth_fb = 1
let pds_width = 1
let frame = 0
while frame < 1
  let start = 250n + frame*600n
  let late = start + 30n
  let early = start - 60n
  let t_rug_rise = -1
  let t_rug_fall = -1
  let t_rth_rise = -1
  let t_rthb_fall = -1
  let t_rth_fall = -1
  let t_rthb_rise = -1
  let t_fb_fall = -1
  let t_fbb_rise = -1
  let t_fb_rise = -1
  let t_fbb_fall = -1
  let t_pds_rise = -1
  let t_pds_fall = -1
  meas tran t_rug_rise when v(rug)=$&half rise=1 td=$&start
  meas tran t_rug_fall when v(rug)=$&half fall=1 td=$&late
  meas tran t_rth_rise when v(rth)=$&half rise=1 td=$&start
  meas tran t_rthb_fall when v(rthb)=$&half fall=1 td=$&start
  meas tran t_rth_fall when v(rth)=$&half fall=1 td=$&late
  meas tran t_rthb_rise when v(rthb)=$&half rise=1 td=$&late
  meas tran t_fb_fall when v(fb)=$&half fall=1 td=$&early
  meas tran t_fbb_rise when v(fbb)=$&half rise=1 td=$&early
  meas tran t_fb_rise when v(fb)=$&half rise=1 td=$&late
  meas tran t_fbb_fall when v(fbb)=$&half fall=1 td=$&late
  meas tran t_pds_rise when v(pds)=$&half rise=1 td=$&start
  meas tran t_pds_fall when v(pds)=$&half fall=1 td=$&start
  let edges = vector(12)
  compose edges values $&t_rug_rise $&t_rug_fall $&t_rth_rise $&t_rthb_fall $&t_rth_fall $&t_rthb_rise $&t_fb_fall $&t_fbb_rise $&t_fb_rise $&t_fbb_fall $&t_pds_rise $&t_pds_fall
  if vecmin(edges) < 0
    echo "error: missing reset edge at frame start $&frame"
    quit 1
  end
  let rth_open = max(t_rth_fall, t_rthb_rise)
  let gap_rug_rth = min(gap_rug_rth, min(t_rth_fall, t_rthb_rise) - t_rug_fall)
  let fb_before = min(t_rug_rise, min(t_rth_rise, t_rthb_fall)) - max(t_fb_fall, t_fbb_rise)
  let fb_after = min(t_fb_rise, t_fbb_fall) - rth_open
  let gap_rth_fb = min(gap_rth_fb, min(fb_before, fb_after))
  let pds_width = min(pds_width, t_pds_fall - t_pds_rise)
  let pds_lag = t_pds_rise - t_rug_rise
  let shown = pds_lag*1e9
  echo "PDS starts $&shown ns after RUG in the restore period"
  let frame = frame + 1
end
echo "restore period checked"

* detach at the frame start: y leaves IN before it goes to V_CM and before RTH closes, and returns after
let start = 900n
let late = start + 30n
let t_yin_fall = -1
let t_ycm_rise = -1
let t_ycm_fall = -1
let t_yin_rise = -1
let t_rth_rise = -1
let t_rthb_fall = -1
meas tran t_yin_fall when v(yin)=$&half fall=1 td=$&start
meas tran t_ycm_rise when v(ycm)=$&half rise=1 td=$&start
meas tran t_ycm_fall when v(ycm)=$&half fall=1 td=$&late
meas tran t_yin_rise when v(yin)=$&half rise=1 td=$&late
meas tran t_rth_rise when v(rth)=$&half rise=1 td=$&start
meas tran t_rthb_fall when v(rthb)=$&half fall=1 td=$&start
let edges = vector(6)
compose edges values $&t_yin_fall $&t_ycm_rise $&t_ycm_fall $&t_yin_rise $&t_rth_rise $&t_rthb_fall
if vecmin(edges) < 0
  echo "error: missing detach edge at the frame start"
  quit 1
end
let gap_y = min(t_ycm_rise - t_yin_fall, t_yin_rise - t_ycm_fall)
let gap_detach_rth = min(t_rth_rise, t_rthb_fall) - t_yin_fall
let detach_window = (time ge 850n)*(time le 1000n)
let both_y = detach_window*(v(yin) gt half)*(v(ycm) gt half)
if vecmax(both_y) > 0
  echo "error: YIN and YCM overlap"
  let gap_y = -1
end
if vecmin(v(fb)*detach_window + supply*(1 - detach_window)) < half
  echo "error: FB opened in the detach"
  let gap_detach_rth = -1
end
if vecmax(v(rug)*detach_window) > half
  echo "error: RUG closed in the detach"
  let gap_detach_rth = -1
end
echo "frame start checked"

if failures > 0
  echo "error: $&failures periods with a wrong DEC"
  quit 1
end

meas tran supply_current avg i(vmeter) from=100n to=1.3u

* worst excursion above VDD and below VSS after the first period, over the block's own nets and outputs
let late_window = time ge 100n
let above = -1
let below = -1
foreach node xphases.capture_ramp xphases.dec_clock xphases.dec_clock_n xphases.dec_in xphases.master xphases.master_n xphases.master_fb xphases.slave xphases.slave_fb xphases.settle_ramp xphases.settled xphases.guard_ramp xphases.guard xphases.rug_n xphases.rth_ramp xphases.fb_ramp xphases.start_ramp xphases.rth_restore xphases.restoring xphases.detach xphases.detach_ramp xphases.detach_late ck p1 p2 dmp cmb rug rugb rth rthb fb fbb pds dec yin ycm
  let above = max(above, vecmax(v($node)*late_window) - supply)
  let below = max(below, -vecmin(v($node)*late_window))
end
let above_vdd_mv = 1000*above
let below_vss_mv = 1000*below
echo "above_vdd_mv = $&above_vdd_mv"
echo "below_vss_mv = $&below_vss_mv"

* report
let gap_p1_p2_ns = gap_p1_p2*1e9
let gap_dmp_cmb_ns = gap_dmp_cmb*1e9
let gap_dmp_p1_ns = gap_dmp_p1*1e9
let dec_setup_ns = dec_setup*1e9
let dec_clock_ns = dec_clock*1e9
let gap_rug_rth_ns = gap_rug_rth*1e9
let gap_rth_fb_ns = gap_rth_fb*1e9
let pds_width_ns = pds_width*1e9
let gap_y_ns = gap_y*1e9
let gap_detach_rth_ns = gap_detach_rth*1e9
let phases_ua = supply_current*1e6
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_dmp_cmb_ns = $&gap_dmp_cmb_ns"
echo "gap_dmp_p1_ns = $&gap_dmp_p1_ns"
echo "dec_setup_ns = $&dec_setup_ns"
echo "dec_clock_ns = $&dec_clock_ns"
echo "gap_rug_rth_ns = $&gap_rug_rth_ns"
echo "gap_rth_fb_ns = $&gap_rth_fb_ns"
echo "pds_width_ns = $&pds_width_ns"
echo "gap_y_ns = $&gap_y_ns"
echo "gap_detach_rth_ns = $&gap_detach_rth_ns"
echo "phases_ua = $&phases_ua"

* report the analysis time for the run record
rusage time
.endc
.end
