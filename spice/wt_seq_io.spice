* Wiltune sequencer with kit output buffers

* ngspice lowercases every string on a .model card, sim_args included, so
* the compiled RTL must be linked into the run folder under a lower-case name.
* signoff does so for a plain deck, and the command benches and seq_cosim.sp
* read this file with $ROOT/build/seq/wt_seq_cosim.vvp replaced by their link.
* VSS must be the ground node, because the bridges are referred to node 0.
.subckt wt_seq_io EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ BIASEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 MUTE READY VDDD VSS

* Input bridges
ainputs [EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5]
+ [d_en d_clk d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5] wt_seq_adc
.model wt_seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=20p fall_delay=20p

* Sequencer RTL
* The output delay stands in for the clock-to-output time of the flops.
asequencer [d_en d_clk d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5]
+ [d_biasen d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_mute d_ready]
+ wt_seq_rtl
.model wt_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wt_seq_cosim.vvp"]
+ delay=200p

* Output bridges
aoutputs [d_biasen d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_mute d_ready]
+ [a_biasen a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_mute a_ready]
+ wt_seq_dac
.model wt_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

* Kit output buffers
xbuf_biasen BIASEN a_biasen VDDD VSS sg13g2_buf_1
xbuf_code0 CODE0 a_code0 VDDD VSS sg13g2_buf_1
xbuf_code1 CODE1 a_code1 VDDD VSS sg13g2_buf_1
xbuf_code2 CODE2 a_code2 VDDD VSS sg13g2_buf_1
xbuf_code3 CODE3 a_code3 VDDD VSS sg13g2_buf_1
xbuf_code4 CODE4 a_code4 VDDD VSS sg13g2_buf_1
xbuf_code5 CODE5 a_code5 VDDD VSS sg13g2_buf_1
xbuf_mute MUTE a_mute VDDD VSS sg13g2_buf_1
xbuf_ready READY a_ready VDDD VSS sg13g2_buf_1

.ends wt_seq_io
