* ilmsubsampler analog macro
* the control pins on the second and later lines are driven by the control logic

.subckt ilmsubsampler ref outi_p outi_n outq_p outq_n vcc vdd vss
+ coarse[3] coarse[2] coarse[1] coarse[0] mid_n[63] mid_n[62] mid_n[61] mid_n[60] mid_n[59]
+ mid_n[58] mid_n[57] mid_n[56] mid_n[55] mid_n[54] mid_n[53] mid_n[52] mid_n[51] mid_n[50]
+ mid_n[49] mid_n[48] mid_n[47] mid_n[46] mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41]
+ mid_n[40] mid_n[39] mid_n[38] mid_n[37] mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32]
+ mid_n[31] mid_n[30] mid_n[29] mid_n[28] mid_n[27] mid_n[26] mid_n[25] mid_n[24] mid_n[23]
+ mid_n[22] mid_n[21] mid_n[20] mid_n[19] mid_n[18] mid_n[17] mid_n[16] mid_n[15] mid_n[14]
+ mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9] mid_n[8] mid_n[7] mid_n[6] mid_n[5] mid_n[4]
+ mid_n[3] mid_n[2] mid_n[1] mid_n[0]
+ trim[2] trim[1] trim[0] preset[5] preset[4] preset[3] preset[2] preset[1] preset[0] preset_en pd_helper
+ clk_logic ref_ok beat_hi beat_lo out_lo in_lo in_hi out_hi johnson[3] johnson[2] johnson[1]
+ johnson[0] vtune

* references
* the bias cell's fixed 0.6 V preset output is left unused
xbias vb_tail vb_pump v_half v_mid v_amp vcc vdd vss bias

* oscillator
xosc vcc vdd vss ep en vtune coarse[3] coarse[2] coarse[1] coarse[0]
+ mid_n[63] mid_n[62] mid_n[61] mid_n[60] mid_n[59] mid_n[58] mid_n[57] mid_n[56] mid_n[55]
+ mid_n[54] mid_n[53] mid_n[52] mid_n[51] mid_n[50] mid_n[49] mid_n[48] mid_n[47] mid_n[46]
+ mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41] mid_n[40] mid_n[39] mid_n[38] mid_n[37]
+ mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32] mid_n[31] mid_n[30] mid_n[29] mid_n[28]
+ mid_n[27] mid_n[26] mid_n[25] mid_n[24] mid_n[23] mid_n[22] mid_n[21] mid_n[20] mid_n[19]
+ mid_n[18] mid_n[17] mid_n[16] mid_n[15] mid_n[14] mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9]
+ mid_n[8] mid_n[7] mid_n[6] mid_n[5] mid_n[4] mid_n[3] mid_n[2] mid_n[1] mid_n[0] v_amp v_half
+ vb_tail osc

* sampling loop
xref ref trk trkb pulse strobe clk_logic ref_ok vdd vss ref_buffer
xsampler ep en trk trkb hp hn v_half vdd vss sampler
xpreset preset[5] preset[4] preset[3] preset[2] preset[1] preset[0] preset_en v_preset vdd vss preset_dac
xpump hp hn pulse vtune v_preset preset_en trim[2] trim[1] trim[0] vb_pump vdd vss pump
xfilter vtune vss loop_filter

* monitors
xmonitor hp hn strobe beat_hi beat_lo v_half vdd vss phase_monitor
xwindow vtune clk_logic out_lo in_lo in_hi out_hi vdd vss tune_window

* outputs
xdivider ep en ip in qp qn vb_tail vcc vss iq_divider
xbuffer_i ip in outi_p outi_n vb_tail vcc vss out_buffer
xbuffer_q qp qn outq_p outq_n vb_tail vcc vss out_buffer
xhelper ip in qp qn pd_helper johnson[3] johnson[2] johnson[1] johnson[0] vb_tail vcc vdd vss freq_helper
.ends ilmsubsampler
