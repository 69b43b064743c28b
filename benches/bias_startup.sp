Bias start-up from a supply ramp

* ramped supply
vramp supply_ramp 0 pwl(0 0 10u {vdd})
rramp supply_ramp vdd_ramp 10
xramp vdd_ramp 0 vbp_ramp vcp_ramp vcn_ramp vth_ramp vthr_ramp pc_bias

* steady supply
* The reference current comes from this second instance, held on by a nodeset,
* because a ramped bias stuck at zero current would otherwise match itself.
vsteady supply_steady 0 {vdd}
rsteady supply_steady vdd_steady 10
vbias_steady vdd_steady vdd_steady_bias 0
xsteady vdd_steady_bias 0 vbp_steady vcp_steady vcn_steady vth_steady vthr_steady pc_bias
.nodeset v(xsteady.vn)=0.22 v(vbp_steady)={vdd-0.55} v(vcn_steady)=0.53
+ v(vcp_steady)={vdd-0.75} v(xsteady.x)=0

* drain levels, the ramped loads follow their own supply
vsense_level sense_level 0 {vdd/2}
vload_steady load_steady 0 {vdd/2}
eload_ramp load_ramp 0 vdd_ramp 0 0.5

* sense units
xsense_ramp sense_ramp vbp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=4u l=2u ng=1 m=1
vsense_ramp sense_ramp sense_level 0
xsense_steady sense_steady vbp_steady vdd_steady vdd_steady sg13_lv_pmos w=4u l=2u ng=1 m=1
vsense_steady sense_steady sense_level 0

* pc_core loads
.subckt core_loads vdd vbp vcp vcn vth drain
xunit1 mid1 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode1 drain vcp mid1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit2 mid2 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode2 drain vcp mid2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit3 mid3 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode3 drain vcp mid3 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit4 mid4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode4 drain vcp mid4 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit5 mid5 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode5 drain vcp mid5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit6 mid6 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode6 drain vcp mid6 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xunit7 mid7 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode7 drain vcp mid7 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* the last stack feeds the NMOS mirror under the VCN cascodes
xunit8 mid8 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcascode8 mirror vcp mid8 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xdiode mirror mirror 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xbottom1 source1 mirror 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xncascode1 drain vcn source1 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xbottom2 source2 mirror 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xncascode2 drain vcn source2 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xbottom3 source3 mirror 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xncascode3 drain vcn source3 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* comparator input, about 10 fF of gate
xcomparator_input 0 vth 0 0 sg13_lv_nmos w=1.7u l=0.5u ng=1 m=1
.ends core_loads

xloads_ramp vdd_ramp vbp_ramp vcp_ramp vcn_ramp vth_ramp load_ramp core_loads
xloads_steady vdd_steady vbp_steady vcp_steady vcn_steady vth_steady load_steady core_loads

.options method=gear reltol=1e-4

.control
save i(vsense_ramp) i(vsense_steady) i(vbias_steady) @n.xramp.xm11.nsg13_lv_nmos[ids]
+ vbp_steady vcp_steady vcn_steady vth_steady vdd_steady xloads_steady.mid1 xloads_steady.source1
echo "running 10 us ramp and 20 us settling"
tran 20n 30u

* read both currents 20 us after the ramp, M11 is the start-up injector
meas tran iref_ramp find i(vsense_ramp) at=30u
meas tran iref_steady find i(vsense_steady) at=30u
meas tran startup_ramp find @n.xramp.xm11.nsg13_lv_nmos[ids] at=30u
meas tran idd_steady find i(vbias_steady) at=30u
meas tran vbp_final find v(vbp_steady) at=30u
meas tran vcp_final find v(vcp_steady) at=30u
meas tran vcn_final find v(vcn_steady) at=30u
meas tran vth_final find v(vth_steady) at=30u
meas tran unit_drain find v(xloads_steady.mid1) at=30u
meas tran supply_final find v(vdd_steady) at=30u
meas tran ncascode_source find v(xloads_steady.source1) at=30u

* report
let settle_err = 100*abs(iref_ramp-iref_steady)/iref_steady
let iref_ua = iref_ramp*1e6
let iref_final_ua = iref_steady*1e6
let leak = 100*abs(startup_ramp)/iref_steady
let idd_ua = idd_steady*1e6
echo "settle_err_pct = $&settle_err"
echo "iref_ua = $&iref_ua"
echo "iref_final_ua = $&iref_final_ua"
echo "startup_leak_pct = $&leak"
echo "idd_ua = $&idd_ua"
echo "vbp_v = $&vbp_final"
echo "vcp_v = $&vcp_final"
echo "vcn_v = $&vcn_final"
echo "vth_v = $&vth_final"
let unit_drop = supply_final-unit_drain
echo "vbp_unit_drop_v = $&unit_drop"
echo "vcn_cascode_source_v = $&ncascode_source"

* report the analysis time for the run record
rusage time
.endc
.end
