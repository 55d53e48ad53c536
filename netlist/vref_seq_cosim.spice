* vref_seq through d_cosim

.subckt vref_seq clk_g rst_n ph1 ph2 ph3 boost ready_raw VDDD VSS

* Sense the inputs at half the supply
ain [%vd(rst_n VSS) %vd(clk_g VSS)] [d_rst_n d_clk_g] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* Run the RTL
* The first node of each list is the most significant bit of the vector.
aseq [d_rst_n d_clk_g] [d_ph1 d_ph2 d_ph3 d_boost d_ready_raw] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/seq/vref_seq_cosim.so" delay=100p

* Drive the outputs through kit buffers
* dac_bridge levels are referred to node 0, so VSS must be ground here.
aout [d_ph1 d_ph2 d_ph3 d_boost d_ready_raw] [ph1_rtl ph2_rtl ph3_rtl boost_rtl ready_raw_rtl] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

xph1 ph1 ph1_rtl VDDD VSS sg13g2_buf_1
xph2 ph2 ph2_rtl VDDD VSS sg13g2_buf_1
xph3 ph3 ph3_rtl VDDD VSS sg13g2_buf_1
xboost boost boost_rtl VDDD VSS sg13g2_buf_1
xready ready_raw ready_raw_rtl VDDD VSS sg13g2_buf_1

.ends vref_seq
