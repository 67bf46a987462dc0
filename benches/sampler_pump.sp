sampler, pump and loop filter behind the reference buffer: held amplitude, phase detector gain, pump offset, switch stress

.param ncyc=32 tref=2.5n
.param fosc={12.8e9 + 400e6/ncyc}
.param swing=0.45 swing_max=0.6

vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* bias cell; the preset gate stays open, on the bias cell's fixed preset level
xbias vb_tail vb_pump v_half v_preset v_amp vcc vdd vss bias
vpen preset_en 0 0
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0

* reference, 0 to 1.2 V from 50 ohm with 80 ps 10-90% edges
vref refs 0 pulse(0 1.2 1n 100p 100p 1.15n {tref})
rref refs ref 50
xcpad ref vss cap_cmim w=5e-6 l=5e-6
xref ref trk trkb pulse strobe clk_logic ref_ok vdd vss ref_buffer
xcclk clk_logic vss cap_cmim w=3.62e-6 l=3.62e-6

* emitters, 50 ohm sources; the phase walks once around the circle over ncyc reference cycles
vep ep0 0 sin(1.0 {swing} {fosc} 0 0 0)
ven en0 0 sin(1.0 {-swing} {fosc} 0 0 0)
rep ep0 ep 50
ren en0 en 50

* sampler, pump and monitor, the pump charge through a 0 V probe
xs ep en trk trkb hp hn v_half vdd vss sampler
xp hp hn pulse vtn v_preset preset_en trim2 trim1 trim0 vb_pump vdd vss pump
vmeas vtn vtune 0
xf vtune vss loop_filter
xm hp hn strobe beat_hi beat_lo v_half vddm vss phase_monitor

* static copies, one in track and one in hold, for the emitter load
vet et0 0 dc 1.0 ac 1
veh eh0 0 dc 1.0 ac 1
vbt et0 et 0
vbh eh0 eh 0
vcn cn 0 1.0
vtt vtt 0 0.6
vdds vdds 0 {vdd}
xst et cn vdds vss ht hnt v_half vdds vss sampler
xsh eh cn vss vdds hh hnh v_half vdds vss sampler
xpt ht hnt vss vtt v_preset preset_en trim2 trim1 trim0 vb_pump vdds vss pump
xph hh hnh vss vtt v_preset preset_en trim2 trim1 trim0 vb_pump vdds vss pump
xmt ht hnt vss bht blt v_half vdds vss phase_monitor
xmh hh hnh vss bhh blh v_half vdds vss phase_monitor

* vtune is held through 1 ohm so that the offset can be read at the window ends
vforce force 0 0.6
rforce force vtune 1

.option method=trap
.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
let n = 32
let keep = vector(16)

* emitter load in track and in hold
ac lin 1 12.8e9 12.8e9
let track_load = abs(imag(i(vbt)))/(2*pi*12.8e9)*1e15
let hold_load = abs(imag(i(vbh)))/(2*pi*12.8e9)*1e15
let load_step = track_load - hold_load
echo emitter_load_ff = $&track_load
echo track_hold_df_ff = $&load_step

* phase walk at vtune 0.6 V
tran 1.5p 84n 0 1.5p
let vdiff = v(hp) - v(hn)
let vd = vector(n)
let q = vector(n)
let lag = vector(n)
let k = 0
while k < n
  let t1 = 3.5e-9 + k*2.5e-9
  let t2 = t1 + 2.5e-9
  meas tran trk_fall when v(trk)=half fall=1 from=$&t1
  meas tran pulse_rise when v(pulse)=half rise=1 from=$&t1
  meas tran pulse_fall when v(pulse)=half fall=1 from=$&t1
  let mid_pulse = (pulse_rise + pulse_fall)/2
  meas tran vdk find vdiff at=$&mid_pulse
  meas tran qk integ i(vmeas) from=$&t1 to=$&t2
  let vd[k] = vdk
  let q[k] = qk
  let lag[k] = pulse_rise - trk_fall
  let keep[8] = pulse_fall - pulse_rise
  let k = k + 1
end

* fit near the zero crossings, where the loop locks
let ph = 2*pi*vector(n)/n
let vc = 2*mean(vd*cos(ph))
let vs = 2*mean(vd*sin(ph))
let va = sqrt(vc^2 + vs^2)
let u = sin(ph)*vs/va + cos(ph)*vc/va
let near = abs(u) lt 0.3
let a_v = mean(near*vd*u)/(2*mean(near*u*u))
let qm = mean(near*q)/mean(near)
let kq = mean(near*(q - qm)*u)/mean(near*u*u)
let kd = abs(kq)/2.5e-9*1e6
let pulse_ps = keep[8]*1e12
let gm = abs(kq)/(a_v*keep[8])*1e3
let sgn = kq/abs(kq)
let lag_ps = vecmin(lag)*1e12
let offset = qm/2.5e-9*1e9
echo a_v = $&a_v
echo kd_ua_per_rad = $&kd
echo gm_ms = $&gm
echo pump_sign = $&sgn
echo pulse_ps = $&pulse_ps
echo pulse_after_hold_ps = $&lag_ps
echo offset_walk_na = $&offset


let pd = -i(vdd)*supply*1e6
let pm = -i(vddm)*supply*1e6
meas tran power_vdd_uw avg pd from=4n to=84n
meas tran monitor_power_uw avg pm from=4n to=84n

* switch stress at the largest emitter swing, every terminal pair of the four sampler switches
alter @vep[sin] = [ 1.0 0.6 12.8125e9 0 0 0 ]
alter @ven[sin] = [ 1.0 -0.6 12.8125e9 0 0 0 ]
tran 1.5p 16n 0 1.5p
let keep[9] = 0
let across = abs(v(trk) - v(xs.sp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trk) - v(hp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sp) - v(hp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trk))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(hp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trkb) - v(xs.sp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trkb) - v(xs.dp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sp) - v(xs.dp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trkb))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.dp))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trk) - v(xs.sn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trk) - v(hn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sn) - v(hn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(hn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trkb) - v(xs.sn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(trkb) - v(xs.dn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.sn) - v(xs.dn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let across = abs(v(xs.dn))
meas tran across_max max across from=4n to=16n
let keep[9] = (across_max gt keep[9])*across_max + (across_max le keep[9])*keep[9]
let peak = keep[9]
echo sampler_lv_peak_v = $&peak

* pump offset with no signal on the emitters, vtune held at each point
alter @vep[sin] = [ 1.0 0 12.8125e9 0 0 0 ]
alter @ven[sin] = [ 1.0 0 12.8125e9 0 0 0 ]
let keep[10] = 1e9
let keep[11] = -1e9
foreach point 300 450 600 750 900
  let volts = $point/1000
  alter vforce dc = $&volts
  tran 1.5p 14n 0 1.5p
  meas tran charge integ i(vmeas) from=4n to=14n
  let offset_na = charge/10e-9*1e9
  echo pump_offset_{$point}mv_na = $&offset_na
  let keep[10] = (offset_na lt keep[10])*offset_na + (offset_na ge keep[10])*keep[10]
  let keep[11] = (offset_na gt keep[11])*offset_na + (offset_na le keep[11])*keep[11]
  let running = integ(i(vmeas))
  meas tran charge_max max running from=11.5n to=14n
  meas tran charge_min min running from=11.5n to=14n
  let injection = (charge_max - charge_min)*1e15
  echo pump_injection_{$point}mv_fc = $&injection
end
let span = keep[11] - keep[10]
echo pump_offset_span_na = $&span
.endc
.end
