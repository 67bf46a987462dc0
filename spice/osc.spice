.subckt osc vcc vdd vss ep en vtune coarse[3] coarse[2] coarse[1] coarse[0]
+ mid_n[63] mid_n[62] mid_n[61] mid_n[60] mid_n[59] mid_n[58] mid_n[57] mid_n[56]
+ mid_n[55] mid_n[54] mid_n[53] mid_n[52] mid_n[51] mid_n[50] mid_n[49] mid_n[48]
+ mid_n[47] mid_n[46] mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41] mid_n[40]
+ mid_n[39] mid_n[38] mid_n[37] mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32]
+ mid_n[31] mid_n[30] mid_n[29] mid_n[28] mid_n[27] mid_n[26] mid_n[25] mid_n[24]
+ mid_n[23] mid_n[22] mid_n[21] mid_n[20] mid_n[19] mid_n[18] mid_n[17] mid_n[16]
+ mid_n[15] mid_n[14] mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9] mid_n[8]
+ mid_n[7] mid_n[6] mid_n[5] mid_n[4] mid_n[3] mid_n[2] mid_n[1] mid_n[0]
+ v_amp v_half vb_tail
xcore vcc vss bp bn ep en ct v_amp vb_tail osc_core
xcoil bp bn ct vss osc_coil
xcoarse bp bn ep en coarse[3] coarse[2] coarse[1] coarse[0] vdd vss coarse_bank
xmid ep en
+ mid_n[63] mid_n[62] mid_n[61] mid_n[60] mid_n[59] mid_n[58] mid_n[57] mid_n[56]
+ mid_n[55] mid_n[54] mid_n[53] mid_n[52] mid_n[51] mid_n[50] mid_n[49] mid_n[48]
+ mid_n[47] mid_n[46] mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41] mid_n[40]
+ mid_n[39] mid_n[38] mid_n[37] mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32]
+ mid_n[31] mid_n[30] mid_n[29] mid_n[28] mid_n[27] mid_n[26] mid_n[25] mid_n[24]
+ mid_n[23] mid_n[22] mid_n[21] mid_n[20] mid_n[19] mid_n[18] mid_n[17] mid_n[16]
+ mid_n[15] mid_n[14] mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9] mid_n[8]
+ mid_n[7] mid_n[6] mid_n[5] mid_n[4] mid_n[3] mid_n[2] mid_n[1] mid_n[0]
+ v_half vdd vss mid_bank
xvar ep en vtune vdd vss varactor
.ends osc
