sampler, pump and loop filter behind the reference buffer: held amplitude, phase detector gain, pump offset, switch stress

.param ncyc=32 tref=2.5n
.param fosc={12.8e9 + 400e6/ncyc}
.param swing=0.45 phase=0 ref_low=0 offset_run=0 level=1.24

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

* reference, 0 to 1.2 V from 50 ohm with 80 ps 10-90% edges; ref_low 1.2 holds the sampler for the load check
vref refs 0 pulse({ref_low} 1.2 1n 100p 100p 1.15n {tref})
rref refs ref 50
xcpad ref vss cap_cmim w=5e-6 l=5e-6
xref ref trk trkb pulse strobe clk_logic ref_ok vdd vss ref_buffer
xcclk clk_logic vss cap_cmim w=3.62e-6 l=3.62e-6

* emitters at the oscillator's settled level, 50 ohm sources; the sampled phase advances 2 pi/ncyc a reference cycle
vep ep0 0 dc {level} ac 1 sin({level} {swing} {fosc} 0 0 {phase})
ven en0 0 sin({level} {-swing} {fosc} 0 0 {phase})
rep ep0 ep 50
ren en0 en 50

* sampler, pump and monitor, the pump charge through a 0 V probe
xs ep en trk trkb hp hn v_half vdd vss sampler
xp hp hn pulse vtn v_preset preset_en trim2 trim1 trim0 vb_pump vdd vss pump
vmeas vtn vtune 0
xf vtune vss loop_filter
xm hp hn strobe beat_hi beat_lo v_half vddm vss phase_monitor

* vtune held through 1 ohm; in the offset run it steps from 0.3 to 0.9 V, two reference cycles a level
vforce force 0 pwl(0 {0.6-0.3*offset_run} 8n {0.6-0.3*offset_run} 8.01n {0.6-0.15*offset_run}
+ 13n {0.6-0.15*offset_run} 13.01n 0.6 18n 0.6 18.01n {0.6+0.15*offset_run}
+ 23n {0.6+0.15*offset_run} 23.01n {0.6+0.3*offset_run})
rforce force vtune 1

.option method=trap
.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
let walk = 14
let centre = 6.5
let advance = 2*pi/32
let keep = vector(16)

* emitter load in track
ac lin 1 12.8e9 12.8e9
let keep[0] = imag(-i(vep)/v(ep))/(2*pi*12.8e9)*1e15
let track_load = keep[0]
echo emitter_load_ff = $&track_load

* stress at the largest emitter swing, every terminal pair of every lv device in the sampler
alterparam swing = 0.6
reset
tran 1.5p 8.5n 0 1.5p
meas tran sample_first when v(xs.gate_s)=half fall=1 from=3.5n
let keep[2] = sample_first
let across = 0*time
let pair = abs(v(xs.dn) - v(xs.gate_d))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dn) - v(xs.sn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dn) - v(xs.vcm))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dp) - v(xs.gate_d))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dp) - v(xs.sp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dp) - v(xs.vcm))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.dp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d) - v(xs.mid_d))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d) - v(xs.sn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d) - v(xs.sp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d) - v(xs.trkb_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_d))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(hn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(hp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(xs.mid_s))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(xs.sn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(xs.sp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(xs.trk_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.gate_s))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hn) - v(xs.sn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hn) - v(xs.vcm))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hp) - v(xs.sp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hp) - v(xs.vcm))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(hp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_d) - v(xs.trkb_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_d) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_d))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_s) - v(xs.trk_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_s) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.mid_s))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.sn))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.sp))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trk) - v(xs.trk_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trk) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trk))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.trk_n) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.trk_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trkb) - v(xs.trkb_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trkb) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(trkb))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.trkb_n) - v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.trkb_n))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(xs.vcm))
let across = (pair gt across)*pair + (pair le across)*across
let pair = abs(v(vdd))
let across = (pair gt across)*pair + (pair le across)*across
meas tran peak max across
echo sampler_lv_peak_v = $&peak

* phase walk at vtune 0.6 V; the phase is set so that the rising zero crossing of hp-hn falls
* near the middle of the walk, from the sampling instant above and a held lag of about 1.27 rad
let start = 1.27 - centre*advance - 2*pi*(12.8e9 + 400e6/32)*keep[2]
let start = start - 2*pi*floor(start/(2*pi))
let degrees = start*180/pi
alterparam swing = 0.45
alterparam phase = $&degrees
reset
let keep[3] = 3.5e-9 + walk*2.5e-9
let finish = keep[3]
tran 1.5p $&finish 0 1.5p
let finish = keep[3]
let vdiff = v(hp) - v(hn)
let vd = vector(walk)
let q = vector(walk)
let lag = vector(walk)
let width = vector(walk)
let k = 0
while k < walk
  let t1 = 3.5e-9 + k*2.5e-9
  let t2 = t1 + 2.5e-9
  meas tran gate_fall when v(xs.gate_s)=half fall=1 from=$&t1
  meas tran pulse_rise when v(pulse)=half rise=1 from=$&t1
  meas tran pulse_fall when v(pulse)=half fall=1 from=$&t1
  let mid_pulse = (pulse_rise + pulse_fall)/2
  meas tran vdk find vdiff at=$&mid_pulse
  meas tran qk integ i(vmeas) from=$&t1 to=$&t2
  let vd[k] = vdk
  let q[k] = qk
  let lag[k] = pulse_rise - gate_fall
  let width[k] = pulse_fall - pulse_rise
  let k = k + 1
end
let pm = -i(vddm)*supply*1e6
let pd = -i(vdd)*supply*1e6
meas tran power_vdd_uw avg pd from=3.5n to=$&finish
meas tran monitor_power_uw avg pm from=3.5n to=$&finish

* rising zero crossing of the held difference, then a fit within 0.35 rad of it
let crossing = -1
let k = 1
while k < walk - 2
  if crossing lt 0
    if vd[k] le 0
      if vd[k+1] gt 0
        let crossing = k + vd[k]/(vd[k] - vd[k+1])
      end
    end
  end
  let k = k + 1
end
if (crossing lt 2) or (crossing gt walk - 3)
  echo error: no rising zero crossing of the held difference inside the walk
  quit 1
end
let x = (vector(walk) - crossing)*advance
let near = abs(x) lt 0.35
let u = sin(x)
let nm = mean(near)
let um = mean(near*u)/nm
let vm = mean(near*vd)/nm
let qm = mean(near*q)/nm
let uu = mean(near*(u - um)^2)
let a_v = mean(near*(u - um)*(vd - vm))/uu/2
let kq = mean(near*(u - um)*(q - qm))/uu
let kd = abs(kq)/2.5e-9*1e6
let pulse_s = mean(width)
let pulse_ps = pulse_s*1e12
let gm = abs(kq)/(a_v*pulse_s)*1e3
let sgn = kq/abs(kq)
let lag_ps = vecmin(lag)*1e12
let offset = (qm - kq*um)/2.5e-9*1e9
echo a_v = $&a_v
echo kd_ua_per_rad = $&kd
echo gm_ms = $&gm
echo pump_sign = $&sgn
echo pulse_ps = $&pulse_ps
echo pulse_after_hold_ps = $&lag_ps
echo offset_walk_na = $&offset

* pump offset with no signal on the emitters, the second cycle at each vtune level
alterparam swing = 0
alterparam phase = 0
alterparam offset_run = 1
reset
tran 1.5p 28n 0 1.5p
let running = integ(i(vmeas))
let low = 1e9
let high = -1e9
let level = 0
foreach point 300 450 600 750 900
  let t1 = 5.5e-9 + level*5e-9
  let t2 = t1 + 2.5e-9
  meas tran charge integ i(vmeas) from=$&t1 to=$&t2
  let offset_na = charge/2.5e-9*1e9
  echo pump_offset_{$point}mv_na = $&offset_na
  let low = (offset_na lt low)*offset_na + (offset_na ge low)*low
  let high = (offset_na gt high)*offset_na + (offset_na le high)*high
  meas tran charge_max max running from=$&t1 to=$&t2
  meas tran charge_min min running from=$&t1 to=$&t2
  let injection = (charge_max - charge_min)*1e15
  echo pump_injection_{$point}mv_fc = $&injection
  let level = level + 1
end
let span = high - low
echo pump_offset_span_na = $&span

* emitter load in hold, last because the floating hold nodes need gmin stepping from the start at
* the fast corner; the earlier plots are dropped so that a failed run cannot borrow their vectors
alterparam swing = 0.45
alterparam offset_run = 0
alterparam ref_low = 1.2
reset
destroy all
option noopiter
let keep[1] = -1
ac lin 1 12.8e9 12.8e9
let keep[1] = imag(-i(vep)/v(ep))/(2*pi*12.8e9)*1e15
if keep[1] le 0
  echo error: no emitter load in hold
  quit 1
end
let load_step = keep[0] - keep[1]
echo track_hold_df_ff = $&load_step
.endc
.end
