sampler, pump and loop filter: held amplitude, phase detector gain, leakage, emitter load

.param ncyc=64 tref=2.5n ts=150p
.param fosc={12.8e9 + 400e6/ncyc}

* supplies and bias stand-ins
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
ibp vddb vb_pump dc 10u
xbp vb_pump vb_pump vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
vhalf vh0 0 0.6
rhalf vh0 v_half 10k
vpre vp0 0 0.6
rpre vp0 v_preset 5k
vpen preset_en 0 0
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0

* emitters, 0.5 V peak per side behind 50 ohm; the phase walks once over ncyc reference cycles
vep ep0 0 sin(1.0 0.5 {fosc} 0 0 0)
ven en0 0 sin(1.0 -0.5 {fosc} 0 0 0)
rep ep0 ep 50
ren en0 en 50

* reference timing, 30 ps edges behind 100 ohm drivers
vtrk trk0 0 pulse({vdd} 0 {ts-15p} 30p 30p {tref/2-30p} {tref})
vtrkb trkb0 0 pulse(0 {vdd} {ts-15p} 30p 30p {tref/2-30p} {tref})
vpul pulse0 0 pulse(0 {vdd} {ts+100p-15p} 30p 30p 220p {tref})
vstr strobe0 0 pulse(0 {vdd} {ts+450p-15p} 30p 30p 570p {tref})
rtrk trk0 trk 100
rtrkb trkb0 trkb 100
rpul pulse0 pulse 100
rstr strobe0 strobe 100

* blocks, with a 0 V current probe between pump and filter
xs ep en trk trkb hp hn v_half vdd vss sampler
xp hp hn pulse vtn v_preset preset_en trim2 trim1 trim0 vb_pump vdd vss pump
vmeas vtn vtune 0
xf vtune vss loop_filter
vddm vddm 0 {vdd}
xm hp hn strobe beat_hi beat_lo v_half vddm vss phase_monitor
.ic v(vtune)=0.6 v(xf.zero)=0.6

* static copies for the emitter load in track and in hold
vet et0 0 dc 1.0 ac 1
veh eh0 0 dc 1.0 ac 1
vbt et0 et 0
vbh eh0 eh 0
vcn cn 0 1.0
vpt vtt 0 0.6
vdds vdds 0 {vdd}
xst et cn vdds vss ht hnt v_half vdds vss sampler
xsh eh cn vss vdds hh hnh v_half vdds vss sampler
xpt ht hnt vss vtt v_preset preset_en trim2 trim1 trim0 vb_pump vdds vss pump
xph hh hnh vss vtt v_preset preset_en trim2 trim1 trim0 vb_pump vdds vss pump
xmt ht hnt vss bht blt v_half vdds vss phase_monitor
xmh hh hnh vss bhh blh v_half vdds vss phase_monitor

.option method=trap
.control
set num_threads=1
ac lin 1 12.8e9 12.8e9
let ct = abs(imag(i(vbt)))/(2*pi*12.8e9)
let chd = abs(imag(i(vbh)))/(2*pi*12.8e9)
let cload = ct*1e15
let dload = (ct - chd)*1e15
echo emitter_load_ff = $&cload
echo track_hold_df_ff = $&dload

* held voltage during the pulse, charge of each cycle, and charge with pulse low
tran 1.5p 165n 0 1.5p
let vdiff = v(hp) - v(hn)
let n = 64
let vd = vector(n)
let q = vector(n)
let qoff = 0
let k = 0
while k < n
  let t1 = (k + 2)*2.5e-9
  let t2 = t1 + 2.5e-9
  let th = t1 + 150e-12 + 0.3e-9
  let to1 = t1 + 150e-12 + 0.6e-9
  let to2 = t1 + 150e-12 + 1.2e-9
  meas tran vdk find vdiff at=$&th
  meas tran qk integ i(vmeas) from=$&t1 to=$&t2
  meas tran qo integ i(vmeas) from=$&to1 to=$&to2
  let vd[k] = vdk
  let q[k] = qk
  let qoff = qoff + qo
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
let kd = abs(kq)/2.5e-9
let gm = abs(kq)/(a_v*250e-12)*1e3
let sgn = kq/abs(kq)
let afund = va/2
let leak = qoff/(n*0.6e-9)*1e9
let offset = qm/2.5e-9*1e9
echo a_v = $&a_v
echo a_fund_v = $&afund
echo kd_a_per_rad = $&kd
echo gm_ms = $&gm
echo pump_sign = $&sgn
echo leak_na = $&leak
echo pump_offset_na = $&offset
let stress = v(vdd) - v(xs.sp)
meas tran sampler_lv_peak_v max stress from=5n to=160n
let pd = -i(vdd)*v(vdd)*1e6
let pm = -i(vddm)*v(vddm)*1e6
meas tran power_vdd_uw avg pd from=10n to=160n
meas tran monitor_power_uw avg pm from=10n to=160n
.endc
.end
