loop on behavioural stand-ins, 1 MHz starting offset
.include standins.spice
vdd vdd 0 {vdd}
vhalf v_half 0 0.6
vpre v_preset 0 0.6
vpen preset_en 0 0
vref refs 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rref refs ref 50
xosc ep en vtune 0 osc_fit f0=12.801e9
xref ref trk trkb pulse strobe clk_logic ref_ok vdd 0 ref_buffer_fit
xs ep en trk trkb hp hn v_half vdd 0 sampler_fit
xp hp hn pulse vtune v_preset preset_en 0 0 0 0 vdd 0 pump_fit
xf vtune 0 loop_filter_fit
.ic v(vtune)=0.6 v(xf.zero)=0.6 v(xosc.xph)=0
.option method=trap
.tran 1.5625p 600n 0 1.5625p
.meas tran t_first when v(ep)=v(en) rise=7040
.meas tran t_last when v(ep)=v(en) rise=7680
.meas tran freq_ghz param='640/(t_last-t_first)*1e-9'
.meas tran vtune_final avg v(vtune) from=550n to=600n
.end
