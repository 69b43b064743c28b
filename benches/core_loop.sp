Integrator loop of pc_core alone, gain and phase margin

.param vref=0.298
.param iph=16n

* supply and bias lines
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth vthr bias_lines
.nodeset v(xbias.vn)=0.22 v(vbp)={vdd-0.55} v(vcn)=0.53 v(vcp)={vdd-0.75}

* integrator in the integrate state
* FB is held open inside the cell and an identical gate outside closes the loop, so the probe can sit in series.
xcore vdd 0 in pdb vref vbp vcp vcn vint vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vthr vdd 0 pc_core
vref vref 0 {vref}

* photodiode on the real PDB
iph in pdb {iph}
cpd in pdb 5p
rpd in pdb 500meg

* comparator input load
xcomparator vdd 0 vint vth comparator_input

* external FB gate and Tian probe
xfbn tgin vdd xcore.x 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfbp tgin 0 xcore.x vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
vprobe tgin vint dc 0 ac 1
iprobe 0 tgin dc 0 ac 0

* DC servo that parks VINT at a window end, open above a few hertz
* Keep the servo output between 0.1 V and 0.45 V, because with IN below ground every off switch conducts
* and the solver can settle in that state.
vside side 0 -0.12
bservo servo 0 v=0.275+0.175*tanh(1e3*(v(vint)-v(vth)-v(side)))
lservo servo in 1e15

* copy of the OTA for transconductance and output conductance at the same point, on a bias cell of its own
xbiasgm vdd 0 vbpgm vcpgm vcngm vthgm vthrgm bias_lines
.nodeset v(xbiasgm.vn)=0.22 v(vbpgm)={vdd-0.55} v(vcngm)=0.53 v(vcpgm)={vdd-0.75}
xgm vdd 0 ingm pdbgm vref vbpgm vcpgm vcngm vintgm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vthrgm vdd 0 pc_core
egm ingm0 0 in 0 1
vgm ingm ingm0 0
eout vintgm0 0 vint 0 1
vout vintgm vintgm0 0

.include $ROOT/benches/common/core_bench_loads.spice

.control
* low end of the window
alter vside dc=-0.12
op
set vint_lo = $&v(vint)
set vin_lo = $&v(in)
set pdb_lo = $&v(pdb)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
set voltage_run = $curplot
let vx = v(tgin)
let ix = vprobe#branch
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let vx = v(tgin)
let ix = vprobe#branch
let loop = -1/(1-1/(2*({$voltage_run}.ix*vx-{$voltage_run}.vx*ix)+{$voltage_run}.vx+ix))
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac fc when loopmag=1 fall=1
meas ac phase find loopphase when loopmag=1 fall=1
meas ac abeta find loopmag at=10e3
foreach m fc phase abeta
  let found = 0
  if length($m) > 0
    let found = 1
  end
  if found < 1
    echo "loop measurement $m failed at the low end"
    quit 1
  end
end
set fc_lo = $&fc
set phase_lo = $&phase
set abeta_lo = $&abeta
dc vgm -1e-3 1e-3 1e-3
let gm = -(vout#branch[2]-vout#branch[0])/2e-3
set gm_lo = $&gm
dc vout -10e-3 10e-3 10e-3
let gout = -(vout#branch[2]-vout#branch[0])/20e-3
set gout_lo = $&gout
let gain = $gm_lo/$gout_lo
let valid = 0
if gain > 1
  let valid = 1
end
if valid < 1
  echo "transconductance sweep failed at the low end"
  quit 1
end

* high end of the window
alter vside dc=0.12
op
set vint_hi = $&v(vint)
set vin_hi = $&v(in)
set pdb_hi = $&v(pdb)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10g
set voltage_run = $curplot
let vx = v(tgin)
let ix = vprobe#branch
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let vx = v(tgin)
let ix = vprobe#branch
let loop = -1/(1-1/(2*({$voltage_run}.ix*vx-{$voltage_run}.vx*ix)+{$voltage_run}.vx+ix))
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac fc when loopmag=1 fall=1
meas ac phase find loopphase when loopmag=1 fall=1
meas ac abeta find loopmag at=10e3
foreach m fc phase abeta
  let found = 0
  if length($m) > 0
    let found = 1
  end
  if found < 1
    echo "loop measurement $m failed at the high end"
    quit 1
  end
end
set fc_hi = $&fc
set phase_hi = $&phase
set abeta_hi = $&abeta
dc vgm -1e-3 1e-3 1e-3
let gm = -(vout#branch[2]-vout#branch[0])/2e-3
set gm_hi = $&gm
dc vout -10e-3 10e-3 10e-3
let gout = -(vout#branch[2]-vout#branch[0])/20e-3
set gout_hi = $&gout
let gain = $gm_hi/$gout_hi
let valid = 0
if gain > 1
  let valid = 1
end
if valid < 1
  echo "transconductance sweep failed at the high end"
  quit 1
end

* figures per end and the worse end
let pm_lo_deg = 180 + $phase_lo
let dc_gain_lo_db = 20*log10($gm_lo/$gout_lo)
let abeta_lo_db = 20*log10($abeta_lo)
let crossover_lo_mhz = $fc_lo/1e6
let gm1_lo_ms = $gm_lo*1e3
let vint_lo_v = $vint_lo
let pdb_in_lo_mv = ($pdb_lo - $vin_lo)*1e3
let pm_hi_deg = 180 + $phase_hi
let dc_gain_hi_db = 20*log10($gm_hi/$gout_hi)
let abeta_hi_db = 20*log10($abeta_hi)
let crossover_hi_mhz = $fc_hi/1e6
let gm1_hi_ms = $gm_hi*1e3
let vint_hi_v = $vint_hi
let pdb_in_hi_mv = ($pdb_hi - $vin_hi)*1e3
let pm_deg = min(pm_lo_deg, pm_hi_deg)
let dc_gain_db = min(dc_gain_lo_db, dc_gain_hi_db)
let abeta_db = min(abeta_lo_db, abeta_hi_db)
let crossover_mhz = max(crossover_lo_mhz, crossover_hi_mhz)
let gm1_ms = min(gm1_lo_ms, gm1_hi_ms)
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "abeta_db = $&abeta_db"
echo "crossover_mhz = $&crossover_mhz"
echo "gm1_ms = $&gm1_ms"
echo "pm_lo_deg = $&pm_lo_deg"
echo "dc_gain_lo_db = $&dc_gain_lo_db"
echo "abeta_lo_db = $&abeta_lo_db"
echo "crossover_lo_mhz = $&crossover_lo_mhz"
echo "gm1_lo_ms = $&gm1_lo_ms"
echo "vint_lo_v = $&vint_lo_v"
echo "pdb_in_lo_mv = $&pdb_in_lo_mv"
echo "pm_hi_deg = $&pm_hi_deg"
echo "dc_gain_hi_db = $&dc_gain_hi_db"
echo "abeta_hi_db = $&abeta_hi_db"
echo "crossover_hi_mhz = $&crossover_hi_mhz"
echo "gm1_hi_ms = $&gm1_hi_ms"
echo "vint_hi_v = $&vint_hi_v"
echo "pdb_in_hi_mv = $&pdb_in_hi_mv"

* report the analysis time for the run record
rusage time
.endc
.end
