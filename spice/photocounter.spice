* Photocurrent-to-count converter

* Analog part of the converter, with the kit gates that take FRST, RESTORE and OVER from the counter
.subckt pc_modulator VDD VSS IN PDB VREF CLK FRST_IN RESTORE_IN OVER_IN DEC OVER

* analog blocks
xbias VDD VSS VBP VCP VCN VTH VTHR pc_bias
xcore VDD VSS IN PDB VREF VBP VCP VCN VINT P1 P2 DMP CMB RUG RUGB RTH RTHB FB FBB PDS VTHR YIN YCM
+ pc_core
xcomparator VDD VSS VINT VTH CK FIRE pc_comparator
xphases VDD VSS CLK FIRE FRST CK P1 P2 DMP CMB RUG RUGB RTH RTHB FB FBB PDS_PULSE DEC RESTORE YIN YCM
+ pc_phases

* Short IN to PDB only in the frame after an overload. Every short moves the photodiode's voltage by the
* IN-to-PDB offset, and PDB's slow return then dumps that offset times 5 pF onto the summing node.
xstart_gate PDS PDS_PULSE OVER VDD VSS sg13g2_and2_1

* estimated wire loads between blocks
xw_vint VINT VSS cparasitic C=8f
xw_vth VTH VSS cparasitic C=15f
xw_vthr VTHR VSS cparasitic C=15f
xw_vbp VBP VSS cparasitic C=10f
xw_vcp VCP VSS cparasitic C=10f
xw_vcn VCN VSS cparasitic C=10f
xw_fire FIRE VSS cparasitic C=3f
xw_ck CK VSS cparasitic C=5f
xw_dec DEC VSS cparasitic C=3f
xw_frst FRST VSS cparasitic C=3f
xw_p1 P1 VSS cparasitic C=4f
xw_p2 P2 VSS cparasitic C=4f
xw_dmp DMP VSS cparasitic C=4f
xw_cmb CMB VSS cparasitic C=4f
xw_rug RUG VSS cparasitic C=4f
xw_rugb RUGB VSS cparasitic C=4f
xw_rth RTH VSS cparasitic C=4f
xw_rthb RTHB VSS cparasitic C=4f
xw_fb FB VSS cparasitic C=4f
xw_fbb FBB VSS cparasitic C=4f
xw_pds PDS VSS cparasitic C=4f
xw_pds_pulse PDS_PULSE VSS cparasitic C=2f
xw_yin YIN VSS cparasitic C=4f
xw_ycm YCM VSS cparasitic C=4f
xw_restore RESTORE VSS cparasitic C=3f

* counter outputs that drive analog blocks
xbuf_over OVER OVER_IN VDD VSS sg13g2_buf_1
xbuf_frst FRST FRST_IN VDD VSS sg13g2_buf_1
xbuf_restore RESTORE RESTORE_IN VDD VSS sg13g2_buf_1

.ends pc_modulator

.subckt photocounter VDD VSS IN PDB VREF CLK RST_N FRAME_SEL COUNT9 COUNT8 COUNT7 COUNT6 COUNT5
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE OVER

* modulator
xmodulator VDD VSS IN PDB VREF CLK frst_a restore_a over_a DEC OVER pc_modulator

* frame counter inputs
abridge_in [CLK RST_N FRAME_SEL DEC] [clk_d rst_n_d frame_sel_d dec_d] pc_logic_in
* One threshold, no band: a level between two thresholds reads X, and Verilog takes 1-X-0 as two falling edges.
.model pc_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* frame counter, RTL in Icarus through d_cosim
acounter [clk_d rst_n_d frame_sel_d dec_d]
+ [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d over_d frst_d
+ restore_d]
+ pc_frame_counter
.model pc_frame_counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pc_frame_counter.vvp"]

* counter outputs
* COUNT and DONE drive no analog block, so the bridge drives those pins itself. FRST, RESTORE and OVER
* drive pc_phases and the start gate, so they pass through kit gates.
abridge_out [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d over_d frst_d
+ restore_d]
+ [COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE over_a frst_a restore_a]
+ pc_logic_out
.model pc_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.ends photocounter
