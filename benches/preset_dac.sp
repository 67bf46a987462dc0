preset dac: levels, largest step, settling into the pump and loop filter, power

.param tbit=100p

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* pump core off, only its preset gate and the filter load the dac
vbias vb_pump 0 0
vhold hold 0 0.35
rhp hold hp 1k
rhn hold hn 1k
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0
vpul pulse 0 0

* code bits and enable through 1 kohm, 100 ps edges; all bits rise together for the full-scale step
vb5 b5s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
vb4 b4s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
vb3 b3s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
vb2 b2s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
vb1 b1s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
vb0 b0s 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tbit} {vdd})
ven ens 0 {vdd}
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
ren ens en 1k

* dac on its own supply source, so that its current can be read
xdac b5 b4 b3 b2 b1 b0 en v_preset vdda vss preset_dac
xpump hp hn pulse vtune v_preset en trim2 trim1 trim0 vb_pump vdd vss pump
xfilter vtune vss loop_filter

* the states of the model and loop decks: vtune held away from the level at the start of the transient,
* enabled at code 30 and disabled at code 63
xdac30 vss vdd vdd vdd vdd vss vdd level_30 vdd vss preset_dac
xpump30 hp hn pulse vtune30 level_30 vdd trim2 trim1 trim0 vb_pump vdd vss pump
xfilter30 vtune30 vss loop_filter
xdac63 vdd vdd vdd vdd vdd vdd vss level_63 vdd vss preset_dac
xpump63 hp hn pulse vtune63 level_63 vss trim2 trim1 trim0 vb_pump vdd vss pump
xfilter63 vtune63 vss loop_filter
.ic v(vtune30)=0.3 v(xfilter30.zero)=0.3 v(vtune63)=0.53 v(xfilter63.zero)=0.53

.option method=trap
.control
set num_threads=1
let supply = @vdd[dc]
let keep = vector(2)
let off_current = vector(2)
let off_level = vector(2)

* every code at dc
let level = vector(64)
let code = 0
while code < 64
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v5 = b5*supply
  let v4 = b4*supply
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter vb5 dc = $&v5
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  op
  let level[code] = v(vtune)
  if code = 32
    let keep[0] = -i(vdda)
  end
  let code = code + 1
end

* levels, fit and largest step
let codes = vector(64)
let mean_code = mean(codes)
let mean_level = mean(level)
let slope = mean((codes - mean_code)*(level - mean_level))/mean((codes - mean_code)^2)
let offset = mean_level - slope*mean_code
let steps = level[1,63] - level[0,62]
let step_max = vecmax(steps)*1e3
let step_min = vecmin(steps)*1e3
let inl = vecmax(abs(level - offset - slope*codes))*1e3
let level_0 = level[0]
let level_16 = level[16]
let level_32 = level[32]
let level_48 = level[48]
let level_63 = level[63]
let preset_v0 = offset
let preset_step_mv = slope*1e3
let on_power = keep[0]*supply*1e6
let keep[1] = level[63]
echo preset_level_0_v = $&level_0
echo preset_level_16_v = $&level_16
echo preset_level_32_v = $&level_32
echo preset_level_48_v = $&level_48
echo preset_level_63_v = $&level_63
echo preset_v0 = $&preset_v0
echo preset_step_mv = $&preset_step_mv
echo preset_step_max_mv = $&step_max
echo preset_step_min_mv = $&step_min
echo preset_inl_mv = $&inl
echo preset_power_uw = $&on_power

* full-scale step from code 0 to 63 at 0.5 us; settled once vtune is within 5 mV of the code 63 level
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 5n 4u
let error = v(vtune) - keep[1] + 5e-3
meas tran settle_at when error=0 rise=last
let settle_ns = (settle_at - 0.5e-6)*1e9
echo preset_settle_ns = $&settle_ns

* enable low at codes 0 and 63, the idle string must sit at vss and draw nothing
alter ven dc = 0
op
let off_current[0] = -i(vdda)*1e9
let off_level[0] = abs(v(v_preset))*1e3
alter vb5 dc = $&supply
alter vb4 dc = $&supply
alter vb3 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply
op
let off_current[1] = -i(vdda)*1e9
let off_level[1] = abs(v(v_preset))*1e3
let off_na = vecmax(off_current)
let off_mv = vecmax(off_level)
echo preset_off_na = $&off_na
echo preset_off_level_mv = $&off_mv
.endc
.end
