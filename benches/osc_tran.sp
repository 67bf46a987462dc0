* oscillator transient at coarse 8, mid code 32, vtune 0.6 V

.include ../spice/osc.spice

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias stand-in
xqb vb_tail vb_tail eb 0 npn13G2 Nx=1
xrb eb 0 0 rppd w=0.5e-6 l=0.96e-6 m=1 b=0
xrf vcc vb_tail 0 rppd w=1e-6 l=29.5e-6 m=1 b=0
xra1 vdd v_amp 0 rppd w=1e-6 l=53.6e-6 m=1 b=0
xra2 v_amp 0 0 rppd w=1e-6 l=38.2e-6 m=1 b=0
xrh1 vdd v_half 0 rppd w=1e-6 l=38.2e-6 m=1 b=0
xrh2 v_half 0 0 rppd w=1e-6 l=38.2e-6 m=1 b=0

* controls
vtune vtune 0 0.6
vc3 coarse[3] 0 {vdd}
vc2 coarse[2] 0 0
vc1 coarse[1] 0 0
vc0 coarse[0] 0 0
vm63 mid_n[63] 0 {vdd}
vm62 mid_n[62] 0 {vdd}
vm61 mid_n[61] 0 {vdd}
vm60 mid_n[60] 0 {vdd}
vm59 mid_n[59] 0 {vdd}
vm58 mid_n[58] 0 {vdd}
vm57 mid_n[57] 0 {vdd}
vm56 mid_n[56] 0 {vdd}
vm55 mid_n[55] 0 {vdd}
vm54 mid_n[54] 0 {vdd}
vm53 mid_n[53] 0 {vdd}
vm52 mid_n[52] 0 {vdd}
vm51 mid_n[51] 0 {vdd}
vm50 mid_n[50] 0 {vdd}
vm49 mid_n[49] 0 {vdd}
vm48 mid_n[48] 0 {vdd}
vm47 mid_n[47] 0 {vdd}
vm46 mid_n[46] 0 {vdd}
vm45 mid_n[45] 0 {vdd}
vm44 mid_n[44] 0 {vdd}
vm43 mid_n[43] 0 {vdd}
vm42 mid_n[42] 0 {vdd}
vm41 mid_n[41] 0 {vdd}
vm40 mid_n[40] 0 {vdd}
vm39 mid_n[39] 0 {vdd}
vm38 mid_n[38] 0 {vdd}
vm37 mid_n[37] 0 {vdd}
vm36 mid_n[36] 0 {vdd}
vm35 mid_n[35] 0 {vdd}
vm34 mid_n[34] 0 {vdd}
vm33 mid_n[33] 0 {vdd}
vm32 mid_n[32] 0 {vdd}
vm31 mid_n[31] 0 0
vm30 mid_n[30] 0 0
vm29 mid_n[29] 0 0
vm28 mid_n[28] 0 0
vm27 mid_n[27] 0 0
vm26 mid_n[26] 0 0
vm25 mid_n[25] 0 0
vm24 mid_n[24] 0 0
vm23 mid_n[23] 0 0
vm22 mid_n[22] 0 0
vm21 mid_n[21] 0 0
vm20 mid_n[20] 0 0
vm19 mid_n[19] 0 0
vm18 mid_n[18] 0 0
vm17 mid_n[17] 0 0
vm16 mid_n[16] 0 0
vm15 mid_n[15] 0 0
vm14 mid_n[14] 0 0
vm13 mid_n[13] 0 0
vm12 mid_n[12] 0 0
vm11 mid_n[11] 0 0
vm10 mid_n[10] 0 0
vm9 mid_n[9] 0 0
vm8 mid_n[8] 0 0
vm7 mid_n[7] 0 0
vm6 mid_n[6] 0 0
vm5 mid_n[5] 0 0
vm4 mid_n[4] 0 0
vm3 mid_n[3] 0 0
vm2 mid_n[2] 0 0
vm1 mid_n[1] 0 0
vm0 mid_n[0] 0 0

xosc vcc vdd 0 ep en vtune coarse[3] coarse[2] coarse[1] coarse[0]
+ mid_n[63] mid_n[62] mid_n[61] mid_n[60] mid_n[59] mid_n[58] mid_n[57] mid_n[56]
+ mid_n[55] mid_n[54] mid_n[53] mid_n[52] mid_n[51] mid_n[50] mid_n[49] mid_n[48]
+ mid_n[47] mid_n[46] mid_n[45] mid_n[44] mid_n[43] mid_n[42] mid_n[41] mid_n[40]
+ mid_n[39] mid_n[38] mid_n[37] mid_n[36] mid_n[35] mid_n[34] mid_n[33] mid_n[32]
+ mid_n[31] mid_n[30] mid_n[29] mid_n[28] mid_n[27] mid_n[26] mid_n[25] mid_n[24]
+ mid_n[23] mid_n[22] mid_n[21] mid_n[20] mid_n[19] mid_n[18] mid_n[17] mid_n[16]
+ mid_n[15] mid_n[14] mid_n[13] mid_n[12] mid_n[11] mid_n[10] mid_n[9] mid_n[8]
+ mid_n[7] mid_n[6] mid_n[5] mid_n[4] mid_n[3] mid_n[2] mid_n[1] mid_n[0]
+ v_amp v_half vb_tail osc

* sampler (15 fF) and divider input (20 fF) on each emitter until those cells are placed here
xls1 ep 0 cap_cmim w=4.83e-6 l=4.83e-6 m=1
xls2 en 0 cap_cmim w=4.83e-6 l=4.83e-6 m=1

* the coil is a short at DC, so this .ic starts the tank with a coil current
.ic v(xosc.bp)=2.0125 v(xosc.bn)=1.9525

.option method=trap
.tran 1.5625p 40n 0 1.5625p

* figures from the last 64 of 512 cycles
.meas tran t_first when v(ep)=v(en) rise=440
.meas tran t_last when v(ep)=v(en) rise=504
.meas tran freq_ghz param='64/(t_last-t_first)*1e-9'
.meas tran ep_max max v(ep) from=35n to=40n
.meas tran ep_min min v(ep) from=35n to=40n
.meas tran swing_v param='(ep_max-ep_min)/2'
.meas tran i_vcc avg i(vcc) from=35n to=40n
.meas tran i_vcc_ma param='-i_vcc*1e3'
.meas tran i_vdd avg i(vdd) from=35n to=40n
.meas tran i_vdd_ma param='-i_vdd*1e3'
* DC collector-emitter voltage of the core, base-collector forward bias at the peak
.meas tran peak_vce_v avg par('vcc-v(ep)') from=35n to=40n
.meas tran peak_bc_fwd_v max par('max(v(xosc.bp),v(xosc.bn))-vcc') from=35n to=40n

* lv stress: off coarse switches against their gates, varactor and mid gates
.meas tran lv_coarse_b max par('max(max(v(xosc.xcoarse.sb0p),v(xosc.xcoarse.sb0n)),abs(v(xosc.xcoarse.sb0p)-v(xosc.xcoarse.sb0n)))') from=35n to=40n
.meas tran lv_coarse_e max par('max(max(v(xosc.xcoarse.se0p),v(xosc.xcoarse.se0n)),abs(v(xosc.xcoarse.se0p)-v(xosc.xcoarse.se0n)))') from=35n to=40n
.meas tran lv_var max par('max(abs(v(xosc.xvar.gp0)-v(vtune)),abs(v(xosc.xvar.gp3)-v(vtune)))') from=35n to=40n
.meas tran lv_mid max par('max(abs(v(xosc.xmid.gp[0])-v(mid_n[0])),abs(v(xosc.xmid.gp[63])-v(mid_n[63])))') from=35n to=40n
.meas tran peak_lv_v param='max(max(lv_coarse_b,lv_coarse_e),max(lv_var,lv_mid))'

.control
set num_threads=1
.endc

.end
