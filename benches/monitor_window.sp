phase monitor and tune window thresholds

.param tref=2.5n

vdd vdd 0 {vdd}
vss vss 0 0
vddm vddm 0 {vdd}
vddw vddw 0 {vdd}
vhalf vh0 0 0.6
rhalf vh0 v_half 10k

* held voltage ramps from -0.3 to 0.3 V over 400 strobes; vdref carries the same ramp for the measures
vhp hp0 0 pwl(0 0.1 1n 0.1 1001n 0.4)
vhn hn0 0 pwl(0 0.4 1n 0.4 1001n 0.1)
vdr vdref 0 pwl(0 -0.3 1n -0.3 1001n 0.3)
rhp hp0 hp 2k
rhn hn0 hn 2k
xchp hp vss cap_cmim w=2.2e-6 l=2.2e-6 m=1
xchn hn vss cap_cmim w=2.2e-6 l=2.2e-6 m=1
vstr strobe0 0 pulse(0 {vdd} {600p-15p} 30p 30p 570p {tref})
rstr strobe0 strobe 100
xm hp hn strobe beat_hi beat_lo v_half vddm vss phase_monitor

* vtune ramps from 0.2 to 1.0 V at 0.4 V/us behind the filter resistor; the thresholds are read on the
* comparator side of the cell's own low-pass, so its lag drops out and one clock (4 mV) is the resolution
vtn vt0 0 pwl(0 0.2 100n 0.2 2100n 1.0)
rtn vt0 vtune 3.3k
xc2 vtune vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
vclk clk0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk0 clk 200
xw vtune clk out_lo in_lo in_hi out_hi vddw vss tune_window

* logic inputs on the outputs
xl1 beat_hi vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
xl2 beat_lo vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
xl3 out_lo vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
xl4 in_lo vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
xl5 in_hi vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
xl6 out_hi vss cap_cmim w=2.6e-6 l=2.6e-6 m=1

.option method=trap
.tran 10p 2200n 0 20p

.meas tran thr_hi_v find v(vdref) when v(beat_hi)=0.6 rise=last
.meas tran thr_lo_v find v(vdref) when v(beat_lo)=0.6 fall=last
.meas tran win_out_lo_v find v(xw.vf) when v(out_lo)=0.6 fall=last
.meas tran win_in_lo_v find v(xw.vf) when v(in_lo)=0.6 fall=last
.meas tran win_in_hi_v find v(xw.vf) when v(in_hi)=0.6 rise=last
.meas tran win_out_hi_v find v(xw.vf) when v(out_hi)=0.6 rise=last
.meas tran monitor_power_uw avg par('-i(vddm)*v(vddm)*1e6') from=100n to=2100n
.meas tran window_power_uw avg par('-i(vddw)*v(vddw)*1e6') from=100n to=2100n
.end
