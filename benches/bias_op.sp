bias operating point, start-up and preset

xdut vb_tail vb_pump v_half v_preset v_amp vcc vdd 0 bias

vsupply_hv vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vsupply_lv vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* tail bases: 40 units as four Nx=10 branches, plus wiring
vcollector collector 0 dc 1.2
xqload1 collector vb_tail eload1 0 npn13G2 Nx=10
xrload1 eload1 0 0 rppd w=20e-6 l=3.6e-6 b=0
xqload2 collector vb_tail eload2 0 npn13G2 Nx=10
xrload2 eload2 0 0 rppd w=20e-6 l=3.6e-6 b=0
xqload3 collector vb_tail eload3 0 npn13G2 Nx=10
xrload3 eload3 0 0 rppd w=20e-6 l=3.6e-6 b=0
xqload4 collector vb_tail eload4 0 npn13G2 Nx=10
xrload4 eload4 0 0 rppd w=20e-6 l=3.6e-6 b=0
xcwire vb_tail 0 cap_cmim w=26e-6 l=26e-6

* the osc_core detector divider draws 5.43 uA from v_amp at 0.866 V (159 kohm), from a dc
* operating point of osc_core with the bias cell at typical
xampload v_amp 0 0 rhigh w=0.5e-6 l=49.1e-6 m=1 b=0

* test branches
vtail_test tail_c 0 dc 1.2
xqtest tail_c vb_tail tail_e 0 npn13G2 Nx=1
xrtest tail_e 0 0 rppd w=2e-6 l=3.6e-6 b=0
vpump_test pump_d 0 dc 0.6
xmtest pump_d vb_pump 0 0 sg13_lv_nmos w=1u l=1u ng=1
xcpump vb_pump 0 cap_cmim w=10e-6 l=10e-6

* preset switch into the loop filter, closed at 3 us, settled within 5%
vpreset_en preset_en 0 dc 0 pulse(0 {vdd} 3u 80p 80p 10u 20u)
xswitch v_preset preset_en vtune 0 sg13_lv_nmos w=4u l=0.13u ng=1
xfilter vtune 0 loop_filter

.option method=trap
.control
set num_threads=1
op
let itail = -i(vtail_test)*1e6
let ipump = -i(vpump_test)*1e6
let icc = -i(vsupply_hv)*1e3
let idd = -i(vsupply_lv)*1e3
echo "vb_tail_v = $&v(vb_tail)"
echo "vb_pump_v = $&v(vb_pump)"
echo "v_half_v = $&v(v_half)"
echo "v_preset_v = $&v(v_preset)"
echo "v_amp_v = $&v(v_amp)"
echo "itail_ua = $&itail"
echo "ipump_ua = $&ipump"
echo "i_vcc_ma = $&icc"
echo "i_vdd_ma = $&idd"
let power = ($&icc*$&v(vcc) + $&idd*$&v(vdd))
echo "power_mw = $&power"
set itail_op = $&itail
set ipump_op = $&ipump
let vamp = v(v_amp)
set vamp_op = $&vamp

tran 2n 6u
let itail_end = -i(vtail_test)[length(time)-1]*1e6
let ipump_end = -i(vpump_test)[length(time)-1]*1e6
let vamp_end = v(v_amp)[length(time)-1]
let ok = (itail_end gt 0.9*$itail_op) * (itail_end lt 1.1*$itail_op) * (ipump_end gt 0.9*$ipump_op) * (ipump_end lt 1.1*$ipump_op) * (vamp_end gt 0.98*$vamp_op) * (vamp_end lt 1.02*$vamp_op)
echo "started = $&ok"
let vfinal = v(vtune)[length(time)-1]
let settled = v(vtune) gt 0.95*vfinal
let preset_ns = (vecmin(time + (1 - settled)) - 3u)*1e9
echo "preset_ns = $&preset_ns"
.endc
.end
