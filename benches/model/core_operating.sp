Integrator operating point, gain, leakage and noise for the loop model

.param vref=0.298

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vth vthr pc_bias

* integrator in the integrate state, every switch at its integrate level
* FB is held open inside the cell and an identical gate outside closes the loop.
xcore vdd 0 in pdb vref vbp vcp vcn vint vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vthr vdd 0 pc_core
vref vref 0 {vref}
xfbn vint vdd xcore.x 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfbp vint 0 xcore.x vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* photodiode on the real PDB, dark for the operating point
iph in pdb dc 0 ac 1
cpd in pdb 5p
rpd in pdb 500meg

* comparator load, evaluating
xclk ck 0 vdd 0 sg13g2_inv_1
xcmp vdd 0 vint vth ck fire pc_comparator
xfire firen fire vdd 0 sg13g2_inv_1

* DC servo that parks VINT near VTH, open above a few hertz
* Its inductor carries every DC current into IN, so with no photocurrent it reads the leakage.
vside side 0 0
bservo servo 0 v=0.275+0.175*tanh(1e3*(v(vint)-v(vth)-v(side)))
lservo servo in 1e15

* copy of the OTA for transconductance and output conductance at the same point
xbiasgm vdd 0 vbpgm vcpgm vcngm vthgm vthrgm pc_bias
xgm vdd 0 ingm pdbgm vref vbpgm vcpgm vcngm vintgm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vthrgm vdd 0 pc_core
egm ingm0 0 in 0 1
vgm ingm ingm0 0
eout vintgm0 0 vint 0 1
vout vintgm vintgm0 0

* Resolve a tenth of a picoampere at IN, because the default abstol of 1 pA would hide the leakage.
.options abstol=1e-13

.control
set noaskquit
let ends = vector(2)
let ends[0] = -0.06
let ends[1] = 0.06
let index = 0
let gain_db = vector(2)
let leak = vector(2)
let offset = vector(2)
while index < 2
  let side = ends[index]
  alter vside dc = $&side
  op
  let shunt = (v(in) - v(pdb))/500e6
  let leak_now = lservo#branch - shunt
  let offset_now = v(pdb) - v(in)
  set leak_now = "$&leak_now"
  set offset_now = "$&offset_now"
  dc vgm -1e-3 1e-3 1e-3
  let gm = -(vout#branch[2]-vout#branch[0])/2e-3
  set gm_now = "$&gm"
  dc vout -10e-3 10e-3 10e-3
  let gout = -(vout#branch[2]-vout#branch[0])/20e-3
  set gout_now = "$&gout"
  let ratio = $gm_now/$gout_now
  if ratio <= 1
    echo "error: OTA gain sweep failed at window side $&side"
    quit 1
  end
  let gain_db[index] = 20*log10(ratio)
  let leak[index] = $leak_now
  let offset[index] = $offset_now
  let index = index + 1
end

* effective integration capacitance from the transimpedance at 100 kHz
alter vside dc = 0
ac lin 1 100k 100k
let zt = mag(v(vint))
set zt_now = "$&zt"
setplot const
let cf_ff = 1e15/(2*pi*100e3*$zt_now)

* output noise at VINT and the photocurrent-referred noise, written for the sweep
noise v(vint) iph dec 20 1k 1g
setplot previous
wrdata core_noise.txt onoise_spectrum inoise_spectrum
setplot const

let dc_gain_lo_db = gain_db[0]
let dc_gain_hi_db = gain_db[1]
let leakage_lo_pa = leak[0]*1e12
let leakage_hi_pa = leak[1]*1e12
let pdb_in_lo_mv = offset[0]*1e3
let pdb_in_hi_mv = offset[1]*1e3
echo "dc_gain_lo_db = $&dc_gain_lo_db"
echo "dc_gain_hi_db = $&dc_gain_hi_db"
echo "leakage_lo_pa = $&leakage_lo_pa"
echo "leakage_hi_pa = $&leakage_hi_pa"
echo "pdb_in_lo_mv = $&pdb_in_lo_mv"
echo "pdb_in_hi_mv = $&pdb_in_hi_mv"
echo "cf_ff = $&cf_ff"
rusage time
.endc
.end
