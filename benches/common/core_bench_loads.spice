* Bias lines and comparator input for pc_core alone

* Bias lines, the circuit of the converter's bias without its start-up
* The multiplier's reference current follows the corner as it does in the converter. The start-up is
* left out because a .nodeset holds the operating point on the running state.
.subckt bias_lines vdd vss vbp vcp vcn vth vthr
* beta multiplier
xmirror vn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xdiode vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xsmall vn vn vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge1 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge2 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge3 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge4 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge5 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge6 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge7 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xlarge8 vbp vn degen vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xdegen degen vss vss rppd w=0.5u l=10.2u m=1 b=3
* cascode lines
xrtop vdd sp vss rppd w=0.5u l=10.2u m=1 b=10
xpcasc vcp vcp sp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xncopy vcp vcn sc vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xrcopy sc vss vss rppd w=0.5u l=10.2u m=1 b=10
xfeed vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xncasc vcn vcn sn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xrn sn vss vss rppd w=0.5u l=10.2u m=1 b=10
* threshold divider
xrup vdd vth vss rhigh w=0.5u l=22.2u m=1 b=12
xrhalf vth vthr vss rhigh w=0.5u l=13.5u m=1 b=0
xrdown vthr vss vss rhigh w=0.5u l=21u m=1 b=10
* decoupling
xcbp vbp vdd cap_cmim w=18u l=18u m=1
xccp vcp vdd cap_cmim w=13u l=13u m=1
xccn vcn vss cap_cmim w=13u l=13u m=1
xcth1 vdd vth vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcth2 vdd vth vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcth3 vdd vth vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcth4 vdd vth vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcth5 vdd vth vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcth6 vss vth vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
xcth7 vss vth vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
xcth8 vss vth vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
xcth9 vss vth vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
xcthr1 vdd vthr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcthr2 vdd vthr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
xcthr3 vss vthr vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
xcthr4 vss vthr vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends bias_lines

* Comparator input: the comparator's preamplifier, which is all that VINT and VTH see of it
.subckt comparator_input vdd vss inp inn
xplus amp_n inp source vss sg13_lv_nmos w=1.6u l=2.6u ng=1 m=1
xminus amp_p inn source vss sg13_lv_nmos w=1.6u l=2.6u ng=1 m=1
xtail source inn vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
xloadn amp_n amp_n vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1
xloadp amp_p amp_p vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1
.ends comparator_input
