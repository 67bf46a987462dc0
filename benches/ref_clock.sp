reference buffer timing, logic clock and activity detector

xdut ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer

vsupply vdd 0 dc {vdd}

* 24 reference cycles from 50 ohm, 80 ps 10-90% edges, then the reference stops low
vsource source 0 dc 0 pulse(0 1.2 1n 100p 100p 1.15n 2.5n 24)
rsource source ref 50
xcpad ref 0 cap_cmim w=5e-6 l=5e-6

* next stages
xctrk trk 0 cap_cmim w=3.62e-6 l=3.62e-6
xctrkb trkb 0 cap_cmim w=3.62e-6 l=3.62e-6
xcpulse pulse 0 cap_cmim w=2.56e-6 l=2.56e-6
xcstrobe strobe 0 cap_cmim w=2.56e-6 l=2.56e-6
xcclk clk_logic 0 cap_cmim w=3.62e-6 l=3.62e-6

.option method=trap
.control
set num_threads=1
tran 1p 160n 0 5p
let half = v(vdd)[0]/2

* cycle 16 of 24
meas tran tref when v(ref)=0.6 rise=16
meas tran ttrk when v(trk)=$&half fall=1 td=$&tref
meas tran ttrk_rise when v(trk)=$&half rise=1 td=$&tref
meas tran ttrkb when v(trkb)=$&half rise=1 td=$&tref
meas tran tpulse_rise when v(pulse)=$&half rise=1 td=$&tref
meas tran tpulse_fall when v(pulse)=$&half fall=1 td=$&tref
meas tran tstrobe_rise when v(strobe)=$&half rise=1 td=$&tref
meas tran tstrobe_fall when v(strobe)=$&half fall=1 td=$&tref
let ts_ps = (ttrk - tref)*1e12
let skew_ps = (ttrkb - ttrk)*1e12
let pulse_ps = (tpulse_fall - tpulse_rise)*1e12
let pulse_delay_ps = (tpulse_rise - ttrk)*1e12
let strobe_delay_ps = (tstrobe_rise - ttrk)*1e12
let strobe_after_pulse_ps = (tstrobe_rise - tpulse_fall)*1e12
let strobe_before_track_ps = (ttrk_rise - tstrobe_fall)*1e12
echo "ts_ps = $&ts_ps"
echo "skew_ps = $&skew_ps"
echo "pulse_ps = $&pulse_ps"
echo "pulse_delay_ps = $&pulse_delay_ps"
echo "strobe_delay_ps = $&strobe_delay_ps"
echo "strobe_after_pulse_ps = $&strobe_after_pulse_ps"
echo "strobe_before_track_ps = $&strobe_before_track_ps"

meas tran tclk2 when v(clk_logic)=$&half rise=2
meas tran tclk4 when v(clk_logic)=$&half rise=4
let clk_logic_mhz = 2/(tclk4 - tclk2)/1e6
echo "clk_logic_mhz = $&clk_logic_mhz"

* activity detector, from cycle 8 to the last edge and after the stop
meas tran tlast when v(ref)=0.6 fall=24
meas tran ok_min min v(ref_ok) from=21n to=$&tlast
let ref_ok_high = ok_min gt 0.9*2*half
echo "ref_ok_high = $&ref_ok_high"
meas tran tok_drop when v(ref_ok)=$&half fall=1 td=$&tlast
let ref_ok_drop_ns = (tok_drop - tlast)*1e9
echo "ref_ok_drop_ns = $&ref_ok_drop_ns"

* supply current over eight whole cycles
meas tran iavg avg i(vsupply) from=21n to=41n
let i_vdd_ua = -iavg*1e6
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
