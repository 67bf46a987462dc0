* oscillator amplitude loop: start-up settling, a 5% vcc step and a reference step

.include ../spice/osc.spice

* supplies, the oscillator core on its own source for its power; vcc drops 5% at 20 ns
.param vstep={0.95*vcc}
vcc vcc 0 pwl(0 {vcc} 20n {vcc} 20.5n {vstep})
vcc_osc vcc_osc 0 pwl(0 {vcc} 20n {vcc} 20.5n {vstep})
vdd vdd 0 {vdd}

xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias

* controls: coarse 8, mid code 32, vtune 0.6 V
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

* Loop gain probe: 6 uA into the replica hold from 35 ns lifts the reference by about 20 mV.
* The error that the loop leaves from it, against the step itself, gives 1 + T.
iprobe 0 xosc.xcore.pkr pwl(0 0 35n 0 35.5n 6u)

* the coil is a short at DC, so the kick is a small step across the bases at the centre-tap level;
* the loop starts from its own operating point, with vc on its clamp
.ic v(xosc.bp)={0.793*vcc+0.01} v(xosc.bn)={0.793*vcc-0.01}

.option method=trap

* swing in two windows before the vcc step and two after it, each two reference periods long
.meas tran a1max max v(ep) from=10n to=15n
.meas tran a1min min v(ep) from=10n to=15n
.meas tran a2max max v(ep) from=15n to=20n
.meas tran a2min min v(ep) from=15n to=20n
.meas tran b1max max v(ep) from=25n to=30n
.meas tran b1min min v(ep) from=25n to=30n
.meas tran b2max max v(ep) from=30n to=35n
.meas tran b2min min v(ep) from=30n to=35n
.meas tran swing_before_v param='(a2max-a2min)/2'
.meas tran swing_after_v param='(b2max-b2min)/2'
.meas tran steady_before_pct param='100*((a2max-a2min)/(a1max-a1min)-1)'
.meas tran steady_after_pct param='100*((b2max-b2min)/(b1max-b1min)-1)'
.meas tran swing_change_pct param='100*(swing_after_v/swing_before_v-1)'

.meas tran t_first when v(ep)=v(en) rise=150
.meas tran t_last when v(ep)=v(en) rise=214
.meas tran freq_ghz param='64/(t_last-t_first)*1e-9'

.meas tran i_osc avg i(vcc_osc) from=15n to=20n
.meas tran osc_power_mw param='-i_osc*vcc*1e3'
.meas tran vc_v avg v(xosc.xcore.vc) from=15n to=20n

* loop gain from the probe: error pkh - pkrh and reference pkrh, before and after it
.meas tran err_before avg par('v(xosc.xcore.pkh)-v(xosc.xcore.pkrh)') from=30n to=35n
.meas tran err_after avg par('v(xosc.xcore.pkh)-v(xosc.xcore.pkrh)') from=45n to=50n
.meas tran ref_before avg v(xosc.xcore.pkrh) from=30n to=35n
.meas tran ref_after avg v(xosc.xcore.pkrh) from=45n to=50n
.meas tran probe_mv param='1e3*(ref_after-ref_before)'
.meas tran loop_gain param='-(ref_after-ref_before)/(err_after-err_before)-1'

* npn13G2 stress over the settled window: collector-emitter peak and mean, base-collector peak
.meas tran vce_follower max par('max(v(vcc_osc)-v(ep),v(vcc_osc)-v(en))') from=10n to=20n
.meas tran vce_tail max par('max(max(v(ep)-v(xosc.xcore.tep[0]),v(ep)-v(xosc.xcore.tep[1])),max(v(en)-v(xosc.xcore.ten[0]),v(en)-v(xosc.xcore.ten[1])))') from=10n to=20n
.meas tran vce_detector max par('max(v(xosc.xcore.dcol)-v(xosc.xcore.pk),v(xosc.xcore.dcol)-v(xosc.xcore.pkr))') from=10n to=20n
.meas tran vce_loop max par('max(max(v(xosc.xcore.tm)-v(xosc.xcore.ta),v(xosc.xcore.tb)-v(xosc.xcore.td)),v(vcc_osc)-v(xosc.xcore.vc))') from=10n to=20n
.meas tran peak_vce_v param='max(max(vce_follower,vce_tail),max(vce_detector,vce_loop))'
.meas tran dc_vce_follower avg par('v(vcc_osc)-v(ep)') from=10n to=20n
.meas tran dc_vce_tail avg par('v(ep)-v(xosc.xcore.tep[0])') from=10n to=20n
.meas tran dc_vce_detector avg par('v(xosc.xcore.dcol)-v(xosc.xcore.pk)') from=10n to=20n
.meas tran dc_vce_v param='max(max(dc_vce_follower,dc_vce_tail),dc_vce_detector)'
.meas tran bc_follower max par('max(v(xosc.bp),v(xosc.bn))-v(vcc_osc)') from=10n to=20n
.meas tran bc_tail max par('v(xosc.xcore.tb)-min(v(ep),v(en))') from=10n to=20n
.meas tran bc_detector max par('max(max(v(xosc.xcore.dp),v(xosc.xcore.dn)),v(v_amp))-v(xosc.xcore.dcol)') from=10n to=20n
.meas tran peak_bc_fwd_v param='max(max(bc_follower,bc_tail),bc_detector)'

* Settling from start-up. Each cycle of ep-en, from one rising zero crossing to the next,
* gives a differential amplitude. Windows of whole cycles one reference period long average
* the sampler's track and hold, and each window is compared with the cycles of 17.5 to 20 ns.
* settle_ns is the end of the last window more than 1% away, or 0 when every window is within.
.control
set num_threads=1
tran 1.5625p 50n 0 1.5625p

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
let cycle_start = vector(2000)*0
let cycle_amp = vector(2000)*0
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
  if (cycle_start[k] >= 17.5e-9) and (cycle_start[k + 1] <= 20e-9)
    let final_sum = final_sum + cycle_amp[k]
    let final_count = final_count + 1
  end
  let k = k + 1
end

* windows, slid one cycle at a time
let settle = 0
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
  if cycle_start[j] > 20e-9
    break
  end
  if (window_count > 0) and (final_count > 0)
    if abs(window_sum/window_count/(final_sum/final_count) - 1) > 0.01
      let settle = cycle_start[j]
    end
  end
  let k = k + 1
end

* a run with too few cycles prints no figure, so the bench fails
if (ncycles > 200) and (final_count >= 28)
  let settle_ns = settle*1e9
  let final_v = final_sum/final_count
  echo "settle_ns = $&settle_ns"
  echo "settle_final_v = $&final_v"
else
  echo "osc_tran: $&ncycles cycles, $&final_count in the final window, no settling figure"
end

* leave here, or batch mode evaluates the .meas lines a second time and the param ones fail
quit
.endc

.end
