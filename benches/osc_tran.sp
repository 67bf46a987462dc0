* oscillator amplitude loop: start-up settling, a 5% vcc step and a reference step

.include ../spice/osc.spice

* every supply ramps up from zero over 1 ns; the oscillator core has its own source for its
* power figure, and vcc drops 5% at 47.5 ns
.param vstep={0.95*vcc}
vcc vcc 0 pwl(0 0 1n {vcc} 47.5n {vcc} 48n {vstep})
vcc_osc vcc_osc 0 pwl(0 0 1n {vcc} 47.5n {vcc} 48n {vstep})
vdd vdd 0 pwl(0 0 1n {vdd})

xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias

* controls: coarse 8, mid code 32, vtune 0.6 V
vtune vtune 0 0.6
vc3 coarse[3] 0 pwl(0 0 1n {vdd})
vc2 coarse[2] 0 0
vc1 coarse[1] 0 0
vc0 coarse[0] 0 0
vm63 mid_n[63] 0 pwl(0 0 1n {vdd})
vm62 mid_n[62] 0 pwl(0 0 1n {vdd})
vm61 mid_n[61] 0 pwl(0 0 1n {vdd})
vm60 mid_n[60] 0 pwl(0 0 1n {vdd})
vm59 mid_n[59] 0 pwl(0 0 1n {vdd})
vm58 mid_n[58] 0 pwl(0 0 1n {vdd})
vm57 mid_n[57] 0 pwl(0 0 1n {vdd})
vm56 mid_n[56] 0 pwl(0 0 1n {vdd})
vm55 mid_n[55] 0 pwl(0 0 1n {vdd})
vm54 mid_n[54] 0 pwl(0 0 1n {vdd})
vm53 mid_n[53] 0 pwl(0 0 1n {vdd})
vm52 mid_n[52] 0 pwl(0 0 1n {vdd})
vm51 mid_n[51] 0 pwl(0 0 1n {vdd})
vm50 mid_n[50] 0 pwl(0 0 1n {vdd})
vm49 mid_n[49] 0 pwl(0 0 1n {vdd})
vm48 mid_n[48] 0 pwl(0 0 1n {vdd})
vm47 mid_n[47] 0 pwl(0 0 1n {vdd})
vm46 mid_n[46] 0 pwl(0 0 1n {vdd})
vm45 mid_n[45] 0 pwl(0 0 1n {vdd})
vm44 mid_n[44] 0 pwl(0 0 1n {vdd})
vm43 mid_n[43] 0 pwl(0 0 1n {vdd})
vm42 mid_n[42] 0 pwl(0 0 1n {vdd})
vm41 mid_n[41] 0 pwl(0 0 1n {vdd})
vm40 mid_n[40] 0 pwl(0 0 1n {vdd})
vm39 mid_n[39] 0 pwl(0 0 1n {vdd})
vm38 mid_n[38] 0 pwl(0 0 1n {vdd})
vm37 mid_n[37] 0 pwl(0 0 1n {vdd})
vm36 mid_n[36] 0 pwl(0 0 1n {vdd})
vm35 mid_n[35] 0 pwl(0 0 1n {vdd})
vm34 mid_n[34] 0 pwl(0 0 1n {vdd})
vm33 mid_n[33] 0 pwl(0 0 1n {vdd})
vm32 mid_n[32] 0 pwl(0 0 1n {vdd})
vm31 mid_n[31] 0 {0}
vm30 mid_n[30] 0 {0}
vm29 mid_n[29] 0 {0}
vm28 mid_n[28] 0 {0}
vm27 mid_n[27] 0 {0}
vm26 mid_n[26] 0 {0}
vm25 mid_n[25] 0 {0}
vm24 mid_n[24] 0 {0}
vm23 mid_n[23] 0 {0}
vm22 mid_n[22] 0 {0}
vm21 mid_n[21] 0 {0}
vm20 mid_n[20] 0 {0}
vm19 mid_n[19] 0 {0}
vm18 mid_n[18] 0 {0}
vm17 mid_n[17] 0 {0}
vm16 mid_n[16] 0 {0}
vm15 mid_n[15] 0 {0}
vm14 mid_n[14] 0 {0}
vm13 mid_n[13] 0 {0}
vm12 mid_n[12] 0 {0}
vm11 mid_n[11] 0 {0}
vm10 mid_n[10] 0 {0}
vm9 mid_n[9] 0 {0}
vm8 mid_n[8] 0 {0}
vm7 mid_n[7] 0 {0}
vm6 mid_n[6] 0 {0}
vm5 mid_n[5] 0 {0}
vm4 mid_n[4] 0 {0}
vm3 mid_n[3] 0 {0}
vm2 mid_n[2] 0 {0}
vm1 mid_n[1] 0 {0}
vm0 mid_n[0] 0 {0}

xosc vcc_osc vdd 0 ep en vtune coarse[3] coarse[2] coarse[1] coarse[0] mid_n[63] mid_n[62]
+ mid_n[61] mid_n[60] mid_n[59] mid_n[58] mid_n[57] mid_n[56] mid_n[55] mid_n[54]
+ mid_n[53] mid_n[52] mid_n[51] mid_n[50] mid_n[49] mid_n[48] mid_n[47] mid_n[46]
+ mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41] mid_n[40] mid_n[39] mid_n[38]
+ mid_n[37] mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32] mid_n[31] mid_n[30]
+ mid_n[29] mid_n[28] mid_n[27] mid_n[26] mid_n[25] mid_n[24] mid_n[23] mid_n[22]
+ mid_n[21] mid_n[20] mid_n[19] mid_n[18] mid_n[17] mid_n[16] mid_n[15] mid_n[14]
+ mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9] mid_n[8] mid_n[7] mid_n[6] mid_n[5]
+ mid_n[4] mid_n[3] mid_n[2] mid_n[1] mid_n[0] v_amp v_half vb_tail osc

* emitter loads: sampler clocked by the reference buffer, divider input
vrefsource refsource 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rrefsource refsource ref 50
xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer
xsampler ep en trk trkb hp hn v_half vdd 0 sampler
xdivider ep en ip in qp qn vb_tail vcc 0 iq_divider

* Loop gain probe: 6 uA into the replica hold from 55 ns lifts the reference by about 20 mV.
* The error that the loop leaves from it, against the step itself, gives 1 + T.
iprobe 0 xosc.xcore.pkr pwl(0 0 55n 0 55.5n 6u)

* No kick: the sampler's track and hold edges disturb the emitters unequally, which leaves
* about 0.1 mV across the tank before the tails come on.

* The run starts from zero on every node (uic). At zero supply the sampler's hold nodes have
* no DC path, so the first time point is singular without a shunt. A snapshot saved with
* rshunt cannot be loaded, but this deck saves none.
.option method=trap rshunt=1e12

* swing in two windows before the vcc step and two after it, each a reference period long
.meas tran a1max max v(ep) from=42.5n to=45n
.meas tran a1min min v(ep) from=42.5n to=45n
.meas tran a2max max v(ep) from=45n to=47.5n
.meas tran a2min min v(ep) from=45n to=47.5n
.meas tran b1max max v(ep) from=50n to=52.5n
.meas tran b1min min v(ep) from=50n to=52.5n
.meas tran b2max max v(ep) from=52.5n to=55n
.meas tran b2min min v(ep) from=52.5n to=55n
.meas tran swing_before_v param='(a2max-a2min)/2'
.meas tran swing_after_v param='(b2max-b2min)/2'
.meas tran steady_before_pct param='100*((a2max-a2min)/(a1max-a1min)-1)'
.meas tran steady_after_pct param='100*((b2max-b2min)/(b1max-b1min)-1)'
.meas tran swing_change_pct param='100*(swing_after_v/swing_before_v-1)'

.meas tran t_first when v(ep)=v(en) td=42.5n rise=1
.meas tran t_last when v(ep)=v(en) td=42.5n rise=61
.meas tran freq_ghz param='60/(t_last-t_first)*1e-9'

.meas tran i_osc avg i(vcc_osc) from=45n to=47.5n
.meas tran osc_power_mw param='-i_osc*vcc*1e3'
.meas tran vc_v avg v(xosc.xcore.vc) from=45n to=47.5n

* loop gain from the probe: error pkh - pkrh and reference pkrh, before and after it
.meas tran err_before avg par('v(xosc.xcore.pkh)-v(xosc.xcore.pkrh)') from=52.5n to=55n
.meas tran err_after avg par('v(xosc.xcore.pkh)-v(xosc.xcore.pkrh)') from=60n to=62.5n
.meas tran ref_before avg v(xosc.xcore.pkrh) from=52.5n to=55n
.meas tran ref_after avg v(xosc.xcore.pkrh) from=60n to=62.5n
.meas tran probe_mv param='1e3*(ref_after-ref_before)'
.meas tran loop_gain param='-(ref_after-ref_before)/(err_after-err_before)-1'

* collector-emitter mean over the settled window
.meas tran dc_vce_follower avg par('v(vcc_osc)-v(ep)') from=45n to=47.5n
.meas tran dc_vce_tail avg par('v(ep)-v(xosc.xcore.tep[0])') from=45n to=47.5n
.meas tran dc_vce_detector avg par('v(xosc.xcore.dcol)-v(xosc.xcore.pk)') from=45n to=47.5n
.meas tran dc_vce_v param='max(max(dc_vce_follower,dc_vce_tail),dc_vce_detector)'

* Settling from power-up. Each cycle of ep-en, from one rising zero crossing to the next,
* gives a differential amplitude. Windows of whole cycles one reference period long average
* the sampler's track and hold, and each window is compared with the cycles of 45 to 47.5 ns.
* settle_ns is the end of the last window more than 1% away (settle_fine_ns 0.5%), or 0 when
* every window is within. overshoot_pct is the largest window against the final swing.
.control
set num_threads=1
tran 1.5625p 62.5n 0 1.5625p uic

* Stress over the whole run from the supply ramp: peak collector-emitter and base-collector
* voltage of every npn13G2 of the core, and peak voltage between any two terminals of every
* sg13_lv device of the banks, the varactor and the sampler. The lines follow the cells'
* netlists device by device, so a device added to one of them needs its lines here. Node
* names are quoted because a bracket in a name reads as an index.
* npn13G2 of the core
let stress_vce = vector(16)
let stress_vce[0] = vecmax("vcc_osc"-"ep")
let stress_vce[1] = vecmax("vcc_osc"-"en")
let stress_vce[2] = vecmax("ep"-"xosc.xcore.tep[1]")
let stress_vce[3] = vecmax("ep"-"xosc.xcore.tep[0]")
let stress_vce[4] = vecmax("en"-"xosc.xcore.ten[1]")
let stress_vce[5] = vecmax("en"-"xosc.xcore.ten[0]")
let stress_vce[6] = vecmax("xosc.xcore.tm"-"xosc.xcore.ta")
let stress_vce[7] = vecmax("xosc.xcore.tb"-"xosc.xcore.td")
let stress_vce[8] = vecmax("xosc.xcore.dcol"-"xosc.xcore.pk")
let stress_vce[9] = vecmax("xosc.xcore.dcol"-"xosc.xcore.pk")
let stress_vce[10] = vecmax("xosc.xcore.dcol"-"xosc.xcore.pkr")
let stress_vce[11] = vecmax("xosc.xcore.dcol"-"xosc.xcore.pkr")
let stress_vce[12] = vecmax("vcc_osc"-"xosc.xcore.vc")
let stress_vce[13] = vecmax("xosc.xcore.vfl"-"xosc.xcore.vfm")
let stress_vce[14] = vecmax("xosc.xcore.vfm")
let stress_vce[15] = vecmax("vcc_osc"-"xosc.xcore.vh")
let stress_bc = vector(12)
let stress_bc[0] = vecmax("xosc.bp"-"vcc_osc")
let stress_bc[1] = vecmax("xosc.bn"-"vcc_osc")
let stress_bc[2] = vecmax("xosc.xcore.tb"-"ep")
let stress_bc[3] = vecmax("xosc.xcore.tb"-"ep")
let stress_bc[4] = vecmax("xosc.xcore.tb"-"en")
let stress_bc[5] = vecmax("xosc.xcore.tb"-"en")
let stress_bc[6] = vecmax("vb_tail"-"xosc.xcore.tm")
let stress_bc[7] = vecmax("xosc.xcore.dp"-"xosc.xcore.dcol")
let stress_bc[8] = vecmax("xosc.xcore.dn"-"xosc.xcore.dcol")
let stress_bc[9] = vecmax("xosc.xcore.dr"-"xosc.xcore.dcol")
let stress_bc[10] = vecmax("xosc.xcore.dr"-"xosc.xcore.dcol")
let stress_bc[11] = vecmax("xosc.xcore.vfl"-"vcc_osc")
* sg13_lv of the coarse bank, the mid bank and the varactor
let stress_lv = vector(466)
let stress_lv[0] = vecmax(abs("xosc.xcoarse.sb0p"-"coarse[0]"))
let stress_lv[1] = vecmax(abs("xosc.xcoarse.sb0p"-"xosc.xcoarse.sb0n"))
let stress_lv[2] = vecmax(abs("xosc.xcoarse.sb0p"))
let stress_lv[3] = vecmax(abs("coarse[0]"-"xosc.xcoarse.sb0n"))
let stress_lv[4] = vecmax(abs("coarse[0]"))
let stress_lv[5] = vecmax(abs("xosc.xcoarse.sb0n"))
let stress_lv[6] = vecmax(abs("xosc.xcoarse.se0p"-"coarse[0]"))
let stress_lv[7] = vecmax(abs("xosc.xcoarse.se0p"-"xosc.xcoarse.se0n"))
let stress_lv[8] = vecmax(abs("xosc.xcoarse.se0p"))
let stress_lv[9] = vecmax(abs("coarse[0]"-"xosc.xcoarse.se0n"))
let stress_lv[10] = vecmax(abs("coarse[0]"))
let stress_lv[11] = vecmax(abs("xosc.xcoarse.se0n"))
let stress_lv[12] = vecmax(abs("xosc.xcoarse.nb0"-"coarse[0]"))
let stress_lv[13] = vecmax(abs("xosc.xcoarse.nb0"-"xosc.xcoarse.vlow"))
let stress_lv[14] = vecmax(abs("xosc.xcoarse.nb0"))
let stress_lv[15] = vecmax(abs("coarse[0]"-"xosc.xcoarse.vlow"))
let stress_lv[16] = vecmax(abs("coarse[0]"))
let stress_lv[17] = vecmax(abs("xosc.xcoarse.vlow"))
let stress_lv[18] = vecmax(abs("xosc.xcoarse.sb1p"-"coarse[1]"))
let stress_lv[19] = vecmax(abs("xosc.xcoarse.sb1p"-"xosc.xcoarse.sb1n"))
let stress_lv[20] = vecmax(abs("xosc.xcoarse.sb1p"))
let stress_lv[21] = vecmax(abs("coarse[1]"-"xosc.xcoarse.sb1n"))
let stress_lv[22] = vecmax(abs("coarse[1]"))
let stress_lv[23] = vecmax(abs("xosc.xcoarse.sb1n"))
let stress_lv[24] = vecmax(abs("xosc.xcoarse.se1p"-"coarse[1]"))
let stress_lv[25] = vecmax(abs("xosc.xcoarse.se1p"-"xosc.xcoarse.se1n"))
let stress_lv[26] = vecmax(abs("xosc.xcoarse.se1p"))
let stress_lv[27] = vecmax(abs("coarse[1]"-"xosc.xcoarse.se1n"))
let stress_lv[28] = vecmax(abs("coarse[1]"))
let stress_lv[29] = vecmax(abs("xosc.xcoarse.se1n"))
let stress_lv[30] = vecmax(abs("xosc.xcoarse.nb1"-"coarse[1]"))
let stress_lv[31] = vecmax(abs("xosc.xcoarse.nb1"-"xosc.xcoarse.vlow"))
let stress_lv[32] = vecmax(abs("xosc.xcoarse.nb1"))
let stress_lv[33] = vecmax(abs("coarse[1]"-"xosc.xcoarse.vlow"))
let stress_lv[34] = vecmax(abs("coarse[1]"))
let stress_lv[35] = vecmax(abs("xosc.xcoarse.vlow"))
let stress_lv[36] = vecmax(abs("xosc.xcoarse.sb2p"-"coarse[2]"))
let stress_lv[37] = vecmax(abs("xosc.xcoarse.sb2p"-"xosc.xcoarse.sb2n"))
let stress_lv[38] = vecmax(abs("xosc.xcoarse.sb2p"))
let stress_lv[39] = vecmax(abs("coarse[2]"-"xosc.xcoarse.sb2n"))
let stress_lv[40] = vecmax(abs("coarse[2]"))
let stress_lv[41] = vecmax(abs("xosc.xcoarse.sb2n"))
let stress_lv[42] = vecmax(abs("xosc.xcoarse.se2p"-"coarse[2]"))
let stress_lv[43] = vecmax(abs("xosc.xcoarse.se2p"-"xosc.xcoarse.se2n"))
let stress_lv[44] = vecmax(abs("xosc.xcoarse.se2p"))
let stress_lv[45] = vecmax(abs("coarse[2]"-"xosc.xcoarse.se2n"))
let stress_lv[46] = vecmax(abs("coarse[2]"))
let stress_lv[47] = vecmax(abs("xosc.xcoarse.se2n"))
let stress_lv[48] = vecmax(abs("xosc.xcoarse.nb2"-"coarse[2]"))
let stress_lv[49] = vecmax(abs("xosc.xcoarse.nb2"-"xosc.xcoarse.vlow"))
let stress_lv[50] = vecmax(abs("xosc.xcoarse.nb2"))
let stress_lv[51] = vecmax(abs("coarse[2]"-"xosc.xcoarse.vlow"))
let stress_lv[52] = vecmax(abs("coarse[2]"))
let stress_lv[53] = vecmax(abs("xosc.xcoarse.vlow"))
let stress_lv[54] = vecmax(abs("xosc.xcoarse.sb3p"-"coarse[3]"))
let stress_lv[55] = vecmax(abs("xosc.xcoarse.sb3p"-"xosc.xcoarse.sb3n"))
let stress_lv[56] = vecmax(abs("xosc.xcoarse.sb3p"))
let stress_lv[57] = vecmax(abs("coarse[3]"-"xosc.xcoarse.sb3n"))
let stress_lv[58] = vecmax(abs("coarse[3]"))
let stress_lv[59] = vecmax(abs("xosc.xcoarse.sb3n"))
let stress_lv[60] = vecmax(abs("xosc.xcoarse.se3p"-"coarse[3]"))
let stress_lv[61] = vecmax(abs("xosc.xcoarse.se3p"-"xosc.xcoarse.se3n"))
let stress_lv[62] = vecmax(abs("xosc.xcoarse.se3p"))
let stress_lv[63] = vecmax(abs("coarse[3]"-"xosc.xcoarse.se3n"))
let stress_lv[64] = vecmax(abs("coarse[3]"))
let stress_lv[65] = vecmax(abs("xosc.xcoarse.se3n"))
let stress_lv[66] = vecmax(abs("xosc.xcoarse.nb3"-"coarse[3]"))
let stress_lv[67] = vecmax(abs("xosc.xcoarse.nb3"-"xosc.xcoarse.vlow"))
let stress_lv[68] = vecmax(abs("xosc.xcoarse.nb3"))
let stress_lv[69] = vecmax(abs("coarse[3]"-"xosc.xcoarse.vlow"))
let stress_lv[70] = vecmax(abs("coarse[3]"))
let stress_lv[71] = vecmax(abs("xosc.xcoarse.vlow"))
let stress_lv[72] = vecmax(abs("mid_n[63]"-"xosc.xmid.gp[63]"))
let stress_lv[73] = vecmax(abs("mid_n[63]"))
let stress_lv[74] = vecmax(abs("xosc.xmid.gp[63]"))
let stress_lv[75] = vecmax(abs("mid_n[62]"-"xosc.xmid.gp[62]"))
let stress_lv[76] = vecmax(abs("mid_n[62]"))
let stress_lv[77] = vecmax(abs("xosc.xmid.gp[62]"))
let stress_lv[78] = vecmax(abs("mid_n[61]"-"xosc.xmid.gp[61]"))
let stress_lv[79] = vecmax(abs("mid_n[61]"))
let stress_lv[80] = vecmax(abs("xosc.xmid.gp[61]"))
let stress_lv[81] = vecmax(abs("mid_n[60]"-"xosc.xmid.gp[60]"))
let stress_lv[82] = vecmax(abs("mid_n[60]"))
let stress_lv[83] = vecmax(abs("xosc.xmid.gp[60]"))
let stress_lv[84] = vecmax(abs("mid_n[59]"-"xosc.xmid.gp[59]"))
let stress_lv[85] = vecmax(abs("mid_n[59]"))
let stress_lv[86] = vecmax(abs("xosc.xmid.gp[59]"))
let stress_lv[87] = vecmax(abs("mid_n[58]"-"xosc.xmid.gp[58]"))
let stress_lv[88] = vecmax(abs("mid_n[58]"))
let stress_lv[89] = vecmax(abs("xosc.xmid.gp[58]"))
let stress_lv[90] = vecmax(abs("mid_n[57]"-"xosc.xmid.gp[57]"))
let stress_lv[91] = vecmax(abs("mid_n[57]"))
let stress_lv[92] = vecmax(abs("xosc.xmid.gp[57]"))
let stress_lv[93] = vecmax(abs("mid_n[56]"-"xosc.xmid.gp[56]"))
let stress_lv[94] = vecmax(abs("mid_n[56]"))
let stress_lv[95] = vecmax(abs("xosc.xmid.gp[56]"))
let stress_lv[96] = vecmax(abs("mid_n[55]"-"xosc.xmid.gp[55]"))
let stress_lv[97] = vecmax(abs("mid_n[55]"))
let stress_lv[98] = vecmax(abs("xosc.xmid.gp[55]"))
let stress_lv[99] = vecmax(abs("mid_n[54]"-"xosc.xmid.gp[54]"))
let stress_lv[100] = vecmax(abs("mid_n[54]"))
let stress_lv[101] = vecmax(abs("xosc.xmid.gp[54]"))
let stress_lv[102] = vecmax(abs("mid_n[53]"-"xosc.xmid.gp[53]"))
let stress_lv[103] = vecmax(abs("mid_n[53]"))
let stress_lv[104] = vecmax(abs("xosc.xmid.gp[53]"))
let stress_lv[105] = vecmax(abs("mid_n[52]"-"xosc.xmid.gp[52]"))
let stress_lv[106] = vecmax(abs("mid_n[52]"))
let stress_lv[107] = vecmax(abs("xosc.xmid.gp[52]"))
let stress_lv[108] = vecmax(abs("mid_n[51]"-"xosc.xmid.gp[51]"))
let stress_lv[109] = vecmax(abs("mid_n[51]"))
let stress_lv[110] = vecmax(abs("xosc.xmid.gp[51]"))
let stress_lv[111] = vecmax(abs("mid_n[50]"-"xosc.xmid.gp[50]"))
let stress_lv[112] = vecmax(abs("mid_n[50]"))
let stress_lv[113] = vecmax(abs("xosc.xmid.gp[50]"))
let stress_lv[114] = vecmax(abs("mid_n[49]"-"xosc.xmid.gp[49]"))
let stress_lv[115] = vecmax(abs("mid_n[49]"))
let stress_lv[116] = vecmax(abs("xosc.xmid.gp[49]"))
let stress_lv[117] = vecmax(abs("mid_n[48]"-"xosc.xmid.gp[48]"))
let stress_lv[118] = vecmax(abs("mid_n[48]"))
let stress_lv[119] = vecmax(abs("xosc.xmid.gp[48]"))
let stress_lv[120] = vecmax(abs("mid_n[47]"-"xosc.xmid.gp[47]"))
let stress_lv[121] = vecmax(abs("mid_n[47]"))
let stress_lv[122] = vecmax(abs("xosc.xmid.gp[47]"))
let stress_lv[123] = vecmax(abs("mid_n[46]"-"xosc.xmid.gp[46]"))
let stress_lv[124] = vecmax(abs("mid_n[46]"))
let stress_lv[125] = vecmax(abs("xosc.xmid.gp[46]"))
let stress_lv[126] = vecmax(abs("mid_n[45]"-"xosc.xmid.gp[45]"))
let stress_lv[127] = vecmax(abs("mid_n[45]"))
let stress_lv[128] = vecmax(abs("xosc.xmid.gp[45]"))
let stress_lv[129] = vecmax(abs("mid_n[44]"-"xosc.xmid.gp[44]"))
let stress_lv[130] = vecmax(abs("mid_n[44]"))
let stress_lv[131] = vecmax(abs("xosc.xmid.gp[44]"))
let stress_lv[132] = vecmax(abs("mid_n[43]"-"xosc.xmid.gp[43]"))
let stress_lv[133] = vecmax(abs("mid_n[43]"))
let stress_lv[134] = vecmax(abs("xosc.xmid.gp[43]"))
let stress_lv[135] = vecmax(abs("mid_n[42]"-"xosc.xmid.gp[42]"))
let stress_lv[136] = vecmax(abs("mid_n[42]"))
let stress_lv[137] = vecmax(abs("xosc.xmid.gp[42]"))
let stress_lv[138] = vecmax(abs("mid_n[41]"-"xosc.xmid.gp[41]"))
let stress_lv[139] = vecmax(abs("mid_n[41]"))
let stress_lv[140] = vecmax(abs("xosc.xmid.gp[41]"))
let stress_lv[141] = vecmax(abs("mid_n[40]"-"xosc.xmid.gp[40]"))
let stress_lv[142] = vecmax(abs("mid_n[40]"))
let stress_lv[143] = vecmax(abs("xosc.xmid.gp[40]"))
let stress_lv[144] = vecmax(abs("mid_n[39]"-"xosc.xmid.gp[39]"))
let stress_lv[145] = vecmax(abs("mid_n[39]"))
let stress_lv[146] = vecmax(abs("xosc.xmid.gp[39]"))
let stress_lv[147] = vecmax(abs("mid_n[38]"-"xosc.xmid.gp[38]"))
let stress_lv[148] = vecmax(abs("mid_n[38]"))
let stress_lv[149] = vecmax(abs("xosc.xmid.gp[38]"))
let stress_lv[150] = vecmax(abs("mid_n[37]"-"xosc.xmid.gp[37]"))
let stress_lv[151] = vecmax(abs("mid_n[37]"))
let stress_lv[152] = vecmax(abs("xosc.xmid.gp[37]"))
let stress_lv[153] = vecmax(abs("mid_n[36]"-"xosc.xmid.gp[36]"))
let stress_lv[154] = vecmax(abs("mid_n[36]"))
let stress_lv[155] = vecmax(abs("xosc.xmid.gp[36]"))
let stress_lv[156] = vecmax(abs("mid_n[35]"-"xosc.xmid.gp[35]"))
let stress_lv[157] = vecmax(abs("mid_n[35]"))
let stress_lv[158] = vecmax(abs("xosc.xmid.gp[35]"))
let stress_lv[159] = vecmax(abs("mid_n[34]"-"xosc.xmid.gp[34]"))
let stress_lv[160] = vecmax(abs("mid_n[34]"))
let stress_lv[161] = vecmax(abs("xosc.xmid.gp[34]"))
let stress_lv[162] = vecmax(abs("mid_n[33]"-"xosc.xmid.gp[33]"))
let stress_lv[163] = vecmax(abs("mid_n[33]"))
let stress_lv[164] = vecmax(abs("xosc.xmid.gp[33]"))
let stress_lv[165] = vecmax(abs("mid_n[32]"-"xosc.xmid.gp[32]"))
let stress_lv[166] = vecmax(abs("mid_n[32]"))
let stress_lv[167] = vecmax(abs("xosc.xmid.gp[32]"))
let stress_lv[168] = vecmax(abs("mid_n[31]"-"xosc.xmid.gp[31]"))
let stress_lv[169] = vecmax(abs("mid_n[31]"))
let stress_lv[170] = vecmax(abs("xosc.xmid.gp[31]"))
let stress_lv[171] = vecmax(abs("mid_n[30]"-"xosc.xmid.gp[30]"))
let stress_lv[172] = vecmax(abs("mid_n[30]"))
let stress_lv[173] = vecmax(abs("xosc.xmid.gp[30]"))
let stress_lv[174] = vecmax(abs("mid_n[29]"-"xosc.xmid.gp[29]"))
let stress_lv[175] = vecmax(abs("mid_n[29]"))
let stress_lv[176] = vecmax(abs("xosc.xmid.gp[29]"))
let stress_lv[177] = vecmax(abs("mid_n[28]"-"xosc.xmid.gp[28]"))
let stress_lv[178] = vecmax(abs("mid_n[28]"))
let stress_lv[179] = vecmax(abs("xosc.xmid.gp[28]"))
let stress_lv[180] = vecmax(abs("mid_n[27]"-"xosc.xmid.gp[27]"))
let stress_lv[181] = vecmax(abs("mid_n[27]"))
let stress_lv[182] = vecmax(abs("xosc.xmid.gp[27]"))
let stress_lv[183] = vecmax(abs("mid_n[26]"-"xosc.xmid.gp[26]"))
let stress_lv[184] = vecmax(abs("mid_n[26]"))
let stress_lv[185] = vecmax(abs("xosc.xmid.gp[26]"))
let stress_lv[186] = vecmax(abs("mid_n[25]"-"xosc.xmid.gp[25]"))
let stress_lv[187] = vecmax(abs("mid_n[25]"))
let stress_lv[188] = vecmax(abs("xosc.xmid.gp[25]"))
let stress_lv[189] = vecmax(abs("mid_n[24]"-"xosc.xmid.gp[24]"))
let stress_lv[190] = vecmax(abs("mid_n[24]"))
let stress_lv[191] = vecmax(abs("xosc.xmid.gp[24]"))
let stress_lv[192] = vecmax(abs("mid_n[23]"-"xosc.xmid.gp[23]"))
let stress_lv[193] = vecmax(abs("mid_n[23]"))
let stress_lv[194] = vecmax(abs("xosc.xmid.gp[23]"))
let stress_lv[195] = vecmax(abs("mid_n[22]"-"xosc.xmid.gp[22]"))
let stress_lv[196] = vecmax(abs("mid_n[22]"))
let stress_lv[197] = vecmax(abs("xosc.xmid.gp[22]"))
let stress_lv[198] = vecmax(abs("mid_n[21]"-"xosc.xmid.gp[21]"))
let stress_lv[199] = vecmax(abs("mid_n[21]"))
let stress_lv[200] = vecmax(abs("xosc.xmid.gp[21]"))
let stress_lv[201] = vecmax(abs("mid_n[20]"-"xosc.xmid.gp[20]"))
let stress_lv[202] = vecmax(abs("mid_n[20]"))
let stress_lv[203] = vecmax(abs("xosc.xmid.gp[20]"))
let stress_lv[204] = vecmax(abs("mid_n[19]"-"xosc.xmid.gp[19]"))
let stress_lv[205] = vecmax(abs("mid_n[19]"))
let stress_lv[206] = vecmax(abs("xosc.xmid.gp[19]"))
let stress_lv[207] = vecmax(abs("mid_n[18]"-"xosc.xmid.gp[18]"))
let stress_lv[208] = vecmax(abs("mid_n[18]"))
let stress_lv[209] = vecmax(abs("xosc.xmid.gp[18]"))
let stress_lv[210] = vecmax(abs("mid_n[17]"-"xosc.xmid.gp[17]"))
let stress_lv[211] = vecmax(abs("mid_n[17]"))
let stress_lv[212] = vecmax(abs("xosc.xmid.gp[17]"))
let stress_lv[213] = vecmax(abs("mid_n[16]"-"xosc.xmid.gp[16]"))
let stress_lv[214] = vecmax(abs("mid_n[16]"))
let stress_lv[215] = vecmax(abs("xosc.xmid.gp[16]"))
let stress_lv[216] = vecmax(abs("mid_n[15]"-"xosc.xmid.gp[15]"))
let stress_lv[217] = vecmax(abs("mid_n[15]"))
let stress_lv[218] = vecmax(abs("xosc.xmid.gp[15]"))
let stress_lv[219] = vecmax(abs("mid_n[14]"-"xosc.xmid.gp[14]"))
let stress_lv[220] = vecmax(abs("mid_n[14]"))
let stress_lv[221] = vecmax(abs("xosc.xmid.gp[14]"))
let stress_lv[222] = vecmax(abs("mid_n[13]"-"xosc.xmid.gp[13]"))
let stress_lv[223] = vecmax(abs("mid_n[13]"))
let stress_lv[224] = vecmax(abs("xosc.xmid.gp[13]"))
let stress_lv[225] = vecmax(abs("mid_n[12]"-"xosc.xmid.gp[12]"))
let stress_lv[226] = vecmax(abs("mid_n[12]"))
let stress_lv[227] = vecmax(abs("xosc.xmid.gp[12]"))
let stress_lv[228] = vecmax(abs("mid_n[11]"-"xosc.xmid.gp[11]"))
let stress_lv[229] = vecmax(abs("mid_n[11]"))
let stress_lv[230] = vecmax(abs("xosc.xmid.gp[11]"))
let stress_lv[231] = vecmax(abs("mid_n[10]"-"xosc.xmid.gp[10]"))
let stress_lv[232] = vecmax(abs("mid_n[10]"))
let stress_lv[233] = vecmax(abs("xosc.xmid.gp[10]"))
let stress_lv[234] = vecmax(abs("mid_n[9]"-"xosc.xmid.gp[9]"))
let stress_lv[235] = vecmax(abs("mid_n[9]"))
let stress_lv[236] = vecmax(abs("xosc.xmid.gp[9]"))
let stress_lv[237] = vecmax(abs("mid_n[8]"-"xosc.xmid.gp[8]"))
let stress_lv[238] = vecmax(abs("mid_n[8]"))
let stress_lv[239] = vecmax(abs("xosc.xmid.gp[8]"))
let stress_lv[240] = vecmax(abs("mid_n[7]"-"xosc.xmid.gp[7]"))
let stress_lv[241] = vecmax(abs("mid_n[7]"))
let stress_lv[242] = vecmax(abs("xosc.xmid.gp[7]"))
let stress_lv[243] = vecmax(abs("mid_n[6]"-"xosc.xmid.gp[6]"))
let stress_lv[244] = vecmax(abs("mid_n[6]"))
let stress_lv[245] = vecmax(abs("xosc.xmid.gp[6]"))
let stress_lv[246] = vecmax(abs("mid_n[5]"-"xosc.xmid.gp[5]"))
let stress_lv[247] = vecmax(abs("mid_n[5]"))
let stress_lv[248] = vecmax(abs("xosc.xmid.gp[5]"))
let stress_lv[249] = vecmax(abs("mid_n[4]"-"xosc.xmid.gp[4]"))
let stress_lv[250] = vecmax(abs("mid_n[4]"))
let stress_lv[251] = vecmax(abs("xosc.xmid.gp[4]"))
let stress_lv[252] = vecmax(abs("mid_n[3]"-"xosc.xmid.gp[3]"))
let stress_lv[253] = vecmax(abs("mid_n[3]"))
let stress_lv[254] = vecmax(abs("xosc.xmid.gp[3]"))
let stress_lv[255] = vecmax(abs("mid_n[2]"-"xosc.xmid.gp[2]"))
let stress_lv[256] = vecmax(abs("mid_n[2]"))
let stress_lv[257] = vecmax(abs("xosc.xmid.gp[2]"))
let stress_lv[258] = vecmax(abs("mid_n[1]"-"xosc.xmid.gp[1]"))
let stress_lv[259] = vecmax(abs("mid_n[1]"))
let stress_lv[260] = vecmax(abs("xosc.xmid.gp[1]"))
let stress_lv[261] = vecmax(abs("mid_n[0]"-"xosc.xmid.gp[0]"))
let stress_lv[262] = vecmax(abs("mid_n[0]"))
let stress_lv[263] = vecmax(abs("xosc.xmid.gp[0]"))
let stress_lv[264] = vecmax(abs("mid_n[63]"-"xosc.xmid.gn[63]"))
let stress_lv[265] = vecmax(abs("mid_n[63]"))
let stress_lv[266] = vecmax(abs("xosc.xmid.gn[63]"))
let stress_lv[267] = vecmax(abs("mid_n[62]"-"xosc.xmid.gn[62]"))
let stress_lv[268] = vecmax(abs("mid_n[62]"))
let stress_lv[269] = vecmax(abs("xosc.xmid.gn[62]"))
let stress_lv[270] = vecmax(abs("mid_n[61]"-"xosc.xmid.gn[61]"))
let stress_lv[271] = vecmax(abs("mid_n[61]"))
let stress_lv[272] = vecmax(abs("xosc.xmid.gn[61]"))
let stress_lv[273] = vecmax(abs("mid_n[60]"-"xosc.xmid.gn[60]"))
let stress_lv[274] = vecmax(abs("mid_n[60]"))
let stress_lv[275] = vecmax(abs("xosc.xmid.gn[60]"))
let stress_lv[276] = vecmax(abs("mid_n[59]"-"xosc.xmid.gn[59]"))
let stress_lv[277] = vecmax(abs("mid_n[59]"))
let stress_lv[278] = vecmax(abs("xosc.xmid.gn[59]"))
let stress_lv[279] = vecmax(abs("mid_n[58]"-"xosc.xmid.gn[58]"))
let stress_lv[280] = vecmax(abs("mid_n[58]"))
let stress_lv[281] = vecmax(abs("xosc.xmid.gn[58]"))
let stress_lv[282] = vecmax(abs("mid_n[57]"-"xosc.xmid.gn[57]"))
let stress_lv[283] = vecmax(abs("mid_n[57]"))
let stress_lv[284] = vecmax(abs("xosc.xmid.gn[57]"))
let stress_lv[285] = vecmax(abs("mid_n[56]"-"xosc.xmid.gn[56]"))
let stress_lv[286] = vecmax(abs("mid_n[56]"))
let stress_lv[287] = vecmax(abs("xosc.xmid.gn[56]"))
let stress_lv[288] = vecmax(abs("mid_n[55]"-"xosc.xmid.gn[55]"))
let stress_lv[289] = vecmax(abs("mid_n[55]"))
let stress_lv[290] = vecmax(abs("xosc.xmid.gn[55]"))
let stress_lv[291] = vecmax(abs("mid_n[54]"-"xosc.xmid.gn[54]"))
let stress_lv[292] = vecmax(abs("mid_n[54]"))
let stress_lv[293] = vecmax(abs("xosc.xmid.gn[54]"))
let stress_lv[294] = vecmax(abs("mid_n[53]"-"xosc.xmid.gn[53]"))
let stress_lv[295] = vecmax(abs("mid_n[53]"))
let stress_lv[296] = vecmax(abs("xosc.xmid.gn[53]"))
let stress_lv[297] = vecmax(abs("mid_n[52]"-"xosc.xmid.gn[52]"))
let stress_lv[298] = vecmax(abs("mid_n[52]"))
let stress_lv[299] = vecmax(abs("xosc.xmid.gn[52]"))
let stress_lv[300] = vecmax(abs("mid_n[51]"-"xosc.xmid.gn[51]"))
let stress_lv[301] = vecmax(abs("mid_n[51]"))
let stress_lv[302] = vecmax(abs("xosc.xmid.gn[51]"))
let stress_lv[303] = vecmax(abs("mid_n[50]"-"xosc.xmid.gn[50]"))
let stress_lv[304] = vecmax(abs("mid_n[50]"))
let stress_lv[305] = vecmax(abs("xosc.xmid.gn[50]"))
let stress_lv[306] = vecmax(abs("mid_n[49]"-"xosc.xmid.gn[49]"))
let stress_lv[307] = vecmax(abs("mid_n[49]"))
let stress_lv[308] = vecmax(abs("xosc.xmid.gn[49]"))
let stress_lv[309] = vecmax(abs("mid_n[48]"-"xosc.xmid.gn[48]"))
let stress_lv[310] = vecmax(abs("mid_n[48]"))
let stress_lv[311] = vecmax(abs("xosc.xmid.gn[48]"))
let stress_lv[312] = vecmax(abs("mid_n[47]"-"xosc.xmid.gn[47]"))
let stress_lv[313] = vecmax(abs("mid_n[47]"))
let stress_lv[314] = vecmax(abs("xosc.xmid.gn[47]"))
let stress_lv[315] = vecmax(abs("mid_n[46]"-"xosc.xmid.gn[46]"))
let stress_lv[316] = vecmax(abs("mid_n[46]"))
let stress_lv[317] = vecmax(abs("xosc.xmid.gn[46]"))
let stress_lv[318] = vecmax(abs("mid_n[45]"-"xosc.xmid.gn[45]"))
let stress_lv[319] = vecmax(abs("mid_n[45]"))
let stress_lv[320] = vecmax(abs("xosc.xmid.gn[45]"))
let stress_lv[321] = vecmax(abs("mid_n[44]"-"xosc.xmid.gn[44]"))
let stress_lv[322] = vecmax(abs("mid_n[44]"))
let stress_lv[323] = vecmax(abs("xosc.xmid.gn[44]"))
let stress_lv[324] = vecmax(abs("mid_n[43]"-"xosc.xmid.gn[43]"))
let stress_lv[325] = vecmax(abs("mid_n[43]"))
let stress_lv[326] = vecmax(abs("xosc.xmid.gn[43]"))
let stress_lv[327] = vecmax(abs("mid_n[42]"-"xosc.xmid.gn[42]"))
let stress_lv[328] = vecmax(abs("mid_n[42]"))
let stress_lv[329] = vecmax(abs("xosc.xmid.gn[42]"))
let stress_lv[330] = vecmax(abs("mid_n[41]"-"xosc.xmid.gn[41]"))
let stress_lv[331] = vecmax(abs("mid_n[41]"))
let stress_lv[332] = vecmax(abs("xosc.xmid.gn[41]"))
let stress_lv[333] = vecmax(abs("mid_n[40]"-"xosc.xmid.gn[40]"))
let stress_lv[334] = vecmax(abs("mid_n[40]"))
let stress_lv[335] = vecmax(abs("xosc.xmid.gn[40]"))
let stress_lv[336] = vecmax(abs("mid_n[39]"-"xosc.xmid.gn[39]"))
let stress_lv[337] = vecmax(abs("mid_n[39]"))
let stress_lv[338] = vecmax(abs("xosc.xmid.gn[39]"))
let stress_lv[339] = vecmax(abs("mid_n[38]"-"xosc.xmid.gn[38]"))
let stress_lv[340] = vecmax(abs("mid_n[38]"))
let stress_lv[341] = vecmax(abs("xosc.xmid.gn[38]"))
let stress_lv[342] = vecmax(abs("mid_n[37]"-"xosc.xmid.gn[37]"))
let stress_lv[343] = vecmax(abs("mid_n[37]"))
let stress_lv[344] = vecmax(abs("xosc.xmid.gn[37]"))
let stress_lv[345] = vecmax(abs("mid_n[36]"-"xosc.xmid.gn[36]"))
let stress_lv[346] = vecmax(abs("mid_n[36]"))
let stress_lv[347] = vecmax(abs("xosc.xmid.gn[36]"))
let stress_lv[348] = vecmax(abs("mid_n[35]"-"xosc.xmid.gn[35]"))
let stress_lv[349] = vecmax(abs("mid_n[35]"))
let stress_lv[350] = vecmax(abs("xosc.xmid.gn[35]"))
let stress_lv[351] = vecmax(abs("mid_n[34]"-"xosc.xmid.gn[34]"))
let stress_lv[352] = vecmax(abs("mid_n[34]"))
let stress_lv[353] = vecmax(abs("xosc.xmid.gn[34]"))
let stress_lv[354] = vecmax(abs("mid_n[33]"-"xosc.xmid.gn[33]"))
let stress_lv[355] = vecmax(abs("mid_n[33]"))
let stress_lv[356] = vecmax(abs("xosc.xmid.gn[33]"))
let stress_lv[357] = vecmax(abs("mid_n[32]"-"xosc.xmid.gn[32]"))
let stress_lv[358] = vecmax(abs("mid_n[32]"))
let stress_lv[359] = vecmax(abs("xosc.xmid.gn[32]"))
let stress_lv[360] = vecmax(abs("mid_n[31]"-"xosc.xmid.gn[31]"))
let stress_lv[361] = vecmax(abs("mid_n[31]"))
let stress_lv[362] = vecmax(abs("xosc.xmid.gn[31]"))
let stress_lv[363] = vecmax(abs("mid_n[30]"-"xosc.xmid.gn[30]"))
let stress_lv[364] = vecmax(abs("mid_n[30]"))
let stress_lv[365] = vecmax(abs("xosc.xmid.gn[30]"))
let stress_lv[366] = vecmax(abs("mid_n[29]"-"xosc.xmid.gn[29]"))
let stress_lv[367] = vecmax(abs("mid_n[29]"))
let stress_lv[368] = vecmax(abs("xosc.xmid.gn[29]"))
let stress_lv[369] = vecmax(abs("mid_n[28]"-"xosc.xmid.gn[28]"))
let stress_lv[370] = vecmax(abs("mid_n[28]"))
let stress_lv[371] = vecmax(abs("xosc.xmid.gn[28]"))
let stress_lv[372] = vecmax(abs("mid_n[27]"-"xosc.xmid.gn[27]"))
let stress_lv[373] = vecmax(abs("mid_n[27]"))
let stress_lv[374] = vecmax(abs("xosc.xmid.gn[27]"))
let stress_lv[375] = vecmax(abs("mid_n[26]"-"xosc.xmid.gn[26]"))
let stress_lv[376] = vecmax(abs("mid_n[26]"))
let stress_lv[377] = vecmax(abs("xosc.xmid.gn[26]"))
let stress_lv[378] = vecmax(abs("mid_n[25]"-"xosc.xmid.gn[25]"))
let stress_lv[379] = vecmax(abs("mid_n[25]"))
let stress_lv[380] = vecmax(abs("xosc.xmid.gn[25]"))
let stress_lv[381] = vecmax(abs("mid_n[24]"-"xosc.xmid.gn[24]"))
let stress_lv[382] = vecmax(abs("mid_n[24]"))
let stress_lv[383] = vecmax(abs("xosc.xmid.gn[24]"))
let stress_lv[384] = vecmax(abs("mid_n[23]"-"xosc.xmid.gn[23]"))
let stress_lv[385] = vecmax(abs("mid_n[23]"))
let stress_lv[386] = vecmax(abs("xosc.xmid.gn[23]"))
let stress_lv[387] = vecmax(abs("mid_n[22]"-"xosc.xmid.gn[22]"))
let stress_lv[388] = vecmax(abs("mid_n[22]"))
let stress_lv[389] = vecmax(abs("xosc.xmid.gn[22]"))
let stress_lv[390] = vecmax(abs("mid_n[21]"-"xosc.xmid.gn[21]"))
let stress_lv[391] = vecmax(abs("mid_n[21]"))
let stress_lv[392] = vecmax(abs("xosc.xmid.gn[21]"))
let stress_lv[393] = vecmax(abs("mid_n[20]"-"xosc.xmid.gn[20]"))
let stress_lv[394] = vecmax(abs("mid_n[20]"))
let stress_lv[395] = vecmax(abs("xosc.xmid.gn[20]"))
let stress_lv[396] = vecmax(abs("mid_n[19]"-"xosc.xmid.gn[19]"))
let stress_lv[397] = vecmax(abs("mid_n[19]"))
let stress_lv[398] = vecmax(abs("xosc.xmid.gn[19]"))
let stress_lv[399] = vecmax(abs("mid_n[18]"-"xosc.xmid.gn[18]"))
let stress_lv[400] = vecmax(abs("mid_n[18]"))
let stress_lv[401] = vecmax(abs("xosc.xmid.gn[18]"))
let stress_lv[402] = vecmax(abs("mid_n[17]"-"xosc.xmid.gn[17]"))
let stress_lv[403] = vecmax(abs("mid_n[17]"))
let stress_lv[404] = vecmax(abs("xosc.xmid.gn[17]"))
let stress_lv[405] = vecmax(abs("mid_n[16]"-"xosc.xmid.gn[16]"))
let stress_lv[406] = vecmax(abs("mid_n[16]"))
let stress_lv[407] = vecmax(abs("xosc.xmid.gn[16]"))
let stress_lv[408] = vecmax(abs("mid_n[15]"-"xosc.xmid.gn[15]"))
let stress_lv[409] = vecmax(abs("mid_n[15]"))
let stress_lv[410] = vecmax(abs("xosc.xmid.gn[15]"))
let stress_lv[411] = vecmax(abs("mid_n[14]"-"xosc.xmid.gn[14]"))
let stress_lv[412] = vecmax(abs("mid_n[14]"))
let stress_lv[413] = vecmax(abs("xosc.xmid.gn[14]"))
let stress_lv[414] = vecmax(abs("mid_n[13]"-"xosc.xmid.gn[13]"))
let stress_lv[415] = vecmax(abs("mid_n[13]"))
let stress_lv[416] = vecmax(abs("xosc.xmid.gn[13]"))
let stress_lv[417] = vecmax(abs("mid_n[12]"-"xosc.xmid.gn[12]"))
let stress_lv[418] = vecmax(abs("mid_n[12]"))
let stress_lv[419] = vecmax(abs("xosc.xmid.gn[12]"))
let stress_lv[420] = vecmax(abs("mid_n[11]"-"xosc.xmid.gn[11]"))
let stress_lv[421] = vecmax(abs("mid_n[11]"))
let stress_lv[422] = vecmax(abs("xosc.xmid.gn[11]"))
let stress_lv[423] = vecmax(abs("mid_n[10]"-"xosc.xmid.gn[10]"))
let stress_lv[424] = vecmax(abs("mid_n[10]"))
let stress_lv[425] = vecmax(abs("xosc.xmid.gn[10]"))
let stress_lv[426] = vecmax(abs("mid_n[9]"-"xosc.xmid.gn[9]"))
let stress_lv[427] = vecmax(abs("mid_n[9]"))
let stress_lv[428] = vecmax(abs("xosc.xmid.gn[9]"))
let stress_lv[429] = vecmax(abs("mid_n[8]"-"xosc.xmid.gn[8]"))
let stress_lv[430] = vecmax(abs("mid_n[8]"))
let stress_lv[431] = vecmax(abs("xosc.xmid.gn[8]"))
let stress_lv[432] = vecmax(abs("mid_n[7]"-"xosc.xmid.gn[7]"))
let stress_lv[433] = vecmax(abs("mid_n[7]"))
let stress_lv[434] = vecmax(abs("xosc.xmid.gn[7]"))
let stress_lv[435] = vecmax(abs("mid_n[6]"-"xosc.xmid.gn[6]"))
let stress_lv[436] = vecmax(abs("mid_n[6]"))
let stress_lv[437] = vecmax(abs("xosc.xmid.gn[6]"))
let stress_lv[438] = vecmax(abs("mid_n[5]"-"xosc.xmid.gn[5]"))
let stress_lv[439] = vecmax(abs("mid_n[5]"))
let stress_lv[440] = vecmax(abs("xosc.xmid.gn[5]"))
let stress_lv[441] = vecmax(abs("mid_n[4]"-"xosc.xmid.gn[4]"))
let stress_lv[442] = vecmax(abs("mid_n[4]"))
let stress_lv[443] = vecmax(abs("xosc.xmid.gn[4]"))
let stress_lv[444] = vecmax(abs("mid_n[3]"-"xosc.xmid.gn[3]"))
let stress_lv[445] = vecmax(abs("mid_n[3]"))
let stress_lv[446] = vecmax(abs("xosc.xmid.gn[3]"))
let stress_lv[447] = vecmax(abs("mid_n[2]"-"xosc.xmid.gn[2]"))
let stress_lv[448] = vecmax(abs("mid_n[2]"))
let stress_lv[449] = vecmax(abs("xosc.xmid.gn[2]"))
let stress_lv[450] = vecmax(abs("mid_n[1]"-"xosc.xmid.gn[1]"))
let stress_lv[451] = vecmax(abs("mid_n[1]"))
let stress_lv[452] = vecmax(abs("xosc.xmid.gn[1]"))
let stress_lv[453] = vecmax(abs("mid_n[0]"-"xosc.xmid.gn[0]"))
let stress_lv[454] = vecmax(abs("mid_n[0]"))
let stress_lv[455] = vecmax(abs("xosc.xmid.gn[0]"))
let stress_lv[456] = vecmax(abs("vtune"-"xosc.xvar.gp0"))
let stress_lv[457] = vecmax(abs("vtune"-"xosc.xvar.gp1"))
let stress_lv[458] = vecmax(abs("vtune"-"xosc.xvar.gp2"))
let stress_lv[459] = vecmax(abs("vtune"-"xosc.xvar.gp3"))
let stress_lv[460] = vecmax(abs("vtune"-"xosc.xvar.gp4"))
let stress_lv[461] = vecmax(abs("vtune"-"xosc.xvar.gn0"))
let stress_lv[462] = vecmax(abs("vtune"-"xosc.xvar.gn1"))
let stress_lv[463] = vecmax(abs("vtune"-"xosc.xvar.gn2"))
let stress_lv[464] = vecmax(abs("vtune"-"xosc.xvar.gn3"))
let stress_lv[465] = vecmax(abs("vtune"-"xosc.xvar.gn4"))
* sg13_lv of the sampler
let stress_lv_sampler = vector(72)
let stress_lv_sampler[0] = vecmax(abs("xsampler.sp"-"xsampler.gate_s"))
let stress_lv_sampler[1] = vecmax(abs("xsampler.sp"-"hp"))
let stress_lv_sampler[2] = vecmax(abs("xsampler.sp"))
let stress_lv_sampler[3] = vecmax(abs("xsampler.gate_s"-"hp"))
let stress_lv_sampler[4] = vecmax(abs("xsampler.gate_s"))
let stress_lv_sampler[5] = vecmax(abs("hp"))
let stress_lv_sampler[6] = vecmax(abs("xsampler.sp"-"xsampler.gate_d"))
let stress_lv_sampler[7] = vecmax(abs("xsampler.sp"-"xsampler.dp"))
let stress_lv_sampler[8] = vecmax(abs("xsampler.sp"))
let stress_lv_sampler[9] = vecmax(abs("xsampler.gate_d"-"xsampler.dp"))
let stress_lv_sampler[10] = vecmax(abs("xsampler.gate_d"))
let stress_lv_sampler[11] = vecmax(abs("xsampler.dp"))
let stress_lv_sampler[12] = vecmax(abs("xsampler.sn"-"xsampler.gate_s"))
let stress_lv_sampler[13] = vecmax(abs("xsampler.sn"-"hn"))
let stress_lv_sampler[14] = vecmax(abs("xsampler.sn"))
let stress_lv_sampler[15] = vecmax(abs("xsampler.gate_s"-"hn"))
let stress_lv_sampler[16] = vecmax(abs("xsampler.gate_s"))
let stress_lv_sampler[17] = vecmax(abs("hn"))
let stress_lv_sampler[18] = vecmax(abs("xsampler.sn"-"xsampler.gate_d"))
let stress_lv_sampler[19] = vecmax(abs("xsampler.sn"-"xsampler.dn"))
let stress_lv_sampler[20] = vecmax(abs("xsampler.sn"))
let stress_lv_sampler[21] = vecmax(abs("xsampler.gate_d"-"xsampler.dn"))
let stress_lv_sampler[22] = vecmax(abs("xsampler.gate_d"))
let stress_lv_sampler[23] = vecmax(abs("xsampler.dn"))
let stress_lv_sampler[24] = vecmax(abs("hp"-"xsampler.vcm"))
let stress_lv_sampler[25] = vecmax(abs("hp"))
let stress_lv_sampler[26] = vecmax(abs("xsampler.vcm"))
let stress_lv_sampler[27] = vecmax(abs("hn"-"xsampler.vcm"))
let stress_lv_sampler[28] = vecmax(abs("hn"))
let stress_lv_sampler[29] = vecmax(abs("xsampler.vcm"))
let stress_lv_sampler[30] = vecmax(abs("xsampler.dp"-"xsampler.vcm"))
let stress_lv_sampler[31] = vecmax(abs("xsampler.dp"))
let stress_lv_sampler[32] = vecmax(abs("xsampler.vcm"))
let stress_lv_sampler[33] = vecmax(abs("xsampler.dn"-"xsampler.vcm"))
let stress_lv_sampler[34] = vecmax(abs("xsampler.dn"))
let stress_lv_sampler[35] = vecmax(abs("xsampler.vcm"))
let stress_lv_sampler[36] = vecmax(abs("xsampler.trk_n"-"trk"))
let stress_lv_sampler[37] = vecmax(abs("xsampler.trk_n"-"vdd"))
let stress_lv_sampler[38] = vecmax(abs("trk"-"vdd"))
let stress_lv_sampler[39] = vecmax(abs("xsampler.trk_n"-"trk"))
let stress_lv_sampler[40] = vecmax(abs("xsampler.trk_n"))
let stress_lv_sampler[41] = vecmax(abs("trk"))
let stress_lv_sampler[42] = vecmax(abs("xsampler.gate_s"-"xsampler.trk_n"))
let stress_lv_sampler[43] = vecmax(abs("xsampler.gate_s"-"vdd"))
let stress_lv_sampler[44] = vecmax(abs("xsampler.trk_n"-"vdd"))
let stress_lv_sampler[45] = vecmax(abs("xsampler.gate_s"-"vdd"))
let stress_lv_sampler[46] = vecmax(abs("xsampler.gate_s"-"xsampler.mid_s"))
let stress_lv_sampler[47] = vecmax(abs("xsampler.gate_s"))
let stress_lv_sampler[48] = vecmax(abs("vdd"-"xsampler.mid_s"))
let stress_lv_sampler[49] = vecmax(abs("vdd"))
let stress_lv_sampler[50] = vecmax(abs("xsampler.mid_s"))
let stress_lv_sampler[51] = vecmax(abs("xsampler.mid_s"-"xsampler.trk_n"))
let stress_lv_sampler[52] = vecmax(abs("xsampler.mid_s"))
let stress_lv_sampler[53] = vecmax(abs("xsampler.trk_n"))
let stress_lv_sampler[54] = vecmax(abs("xsampler.trkb_n"-"trkb"))
let stress_lv_sampler[55] = vecmax(abs("xsampler.trkb_n"-"vdd"))
let stress_lv_sampler[56] = vecmax(abs("trkb"-"vdd"))
let stress_lv_sampler[57] = vecmax(abs("xsampler.trkb_n"-"trkb"))
let stress_lv_sampler[58] = vecmax(abs("xsampler.trkb_n"))
let stress_lv_sampler[59] = vecmax(abs("trkb"))
let stress_lv_sampler[60] = vecmax(abs("xsampler.gate_d"-"xsampler.trkb_n"))
let stress_lv_sampler[61] = vecmax(abs("xsampler.gate_d"-"vdd"))
let stress_lv_sampler[62] = vecmax(abs("xsampler.trkb_n"-"vdd"))
let stress_lv_sampler[63] = vecmax(abs("xsampler.gate_d"-"vdd"))
let stress_lv_sampler[64] = vecmax(abs("xsampler.gate_d"-"xsampler.mid_d"))
let stress_lv_sampler[65] = vecmax(abs("xsampler.gate_d"))
let stress_lv_sampler[66] = vecmax(abs("vdd"-"xsampler.mid_d"))
let stress_lv_sampler[67] = vecmax(abs("vdd"))
let stress_lv_sampler[68] = vecmax(abs("xsampler.mid_d"))
let stress_lv_sampler[69] = vecmax(abs("xsampler.mid_d"-"xsampler.trkb_n"))
let stress_lv_sampler[70] = vecmax(abs("xsampler.mid_d"))
let stress_lv_sampler[71] = vecmax(abs("xsampler.trkb_n"))
let peak_vce = vecmax(stress_vce)
let peak_bc = vecmax(stress_bc)
let peak_lv = vecmax(stress_lv)
let peak_lv_sampler = vecmax(stress_lv_sampler)
echo "peak_vce_v = $&peak_vce"
echo "peak_bc_fwd_v = $&peak_bc"
echo "peak_lv_v = $&peak_lv"
echo "peak_lv_sampler_v = $&peak_lv_sampler"

* The loops below run in a new plot that holds only their own vectors, because every
* let in the transient plot searches all of its node vectors, which made them take over 7 minutes.
let diff = v(ep) - v(en)
let time_axis = time
set tran_plot = $curplot
setplot new
let diff = {$tran_plot}.diff
let time_axis = {$tran_plot}.time_axis

* cycle amplitudes
let npoints = length(diff)
let cycle_start = vector(4000)*0
let cycle_amp = vector(4000)*0
let ncycles = 0
let high = diff[0]
let low = diff[0]
let index = 1
while index < npoints
  let value = diff[index]
  if value > high
    let high = value
  end
  if value < low
    let low = value
  end
  if (value >= 0) and (diff[index - 1] < 0)
    let crossing = time_axis[index - 1] - diff[index - 1]*(time_axis[index] - time_axis[index - 1])/(value - diff[index - 1])
    if ncycles > 0
      let cycle_amp[ncycles - 1] = (high - low)/4
    end
    let cycle_start[ncycles] = crossing
    let ncycles = ncycles + 1
    let high = value
    let low = value
  end
  let index = index + 1
end

* final amplitude
let final_sum = 0
let final_count = 0
let k = 0
while k < ncycles - 1
  if (cycle_start[k] >= 45e-9) and (cycle_start[k + 1] <= 47.5e-9)
    let final_sum = final_sum + cycle_amp[k]
    let final_count = final_count + 1
  end
  let k = k + 1
end

* windows, slid one cycle at a time
let settle = 0
let settle_fine = 0
let largest = 0
let k = 0
while k < ncycles - 1
  let window_sum = 0
  let window_count = 0
  let j = k
  while (j < ncycles - 1) and (cycle_start[j + 1] <= cycle_start[k] + 2.5e-9)
    let window_sum = window_sum + cycle_amp[j]
    let window_count = window_count + 1
    let j = j + 1
  end
  if cycle_start[j] > 47.5e-9
    break
  end
  if (window_count > 0) and (final_count > 0)
    let ratio = window_sum/window_count/(final_sum/final_count)
    if abs(ratio - 1) > 0.01
      let settle = cycle_start[j]
    end
    if abs(ratio - 1) > 0.005
      let settle_fine = cycle_start[j]
    end
    if ratio > largest
      let largest = ratio
    end
  end
  let k = k + 1
end

* a run with too few cycles prints no figure, so the bench fails
if (ncycles > 150) and (final_count >= 28)
  let settle_ns = settle*1e9
  let settle_fine_ns = settle_fine*1e9
  let final_v = final_sum/final_count
  let overshoot_pct = 100*(largest - 1)
  echo "settle_ns = $&settle_ns"
  echo "settle_fine_ns = $&settle_fine_ns"
  echo "settle_final_v = $&final_v"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "osc_tran: $&ncycles cycles, $&final_count in the final window, no settling figure"
end

* leave here, or batch mode evaluates the .meas lines a second time and the param ones fail
quit
.endc

.end
