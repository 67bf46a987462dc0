* ilmsubsampler behavioural model
* needs one parameter file (model/params/CORNER.spice) included before it, ilm_osc.osdi loaded
* with pre_osdi, and pll_ctrl_cosim (iverilog -g2012) in the folder where ngspice runs

.subckt ilmsubsampler_model ref outi_p outi_n outq_p outq_n lock rst_n psel penable pwrite paddr7
+ paddr6 paddr5 paddr4 paddr3 paddr2 paddr1 paddr0 pwdata15 pwdata14 pwdata13 pwdata12 pwdata11
+ pwdata10 pwdata9 pwdata8 pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0 prdata15
+ prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8 prdata7 prdata6 prdata5 prdata4
+ prdata3 prdata2 prdata1 prdata0 pready vcc vdd vss
+ temp_start={temp_c} temp_end={temp_c} ramp_start=1n ramp_time=1u shift_first=0 shift_last=0
+ shift_start=1n shift_time=1u carrier=0

.param f_nominal = 12.8e9
.param t_ref = 2.5e-9
.param gm_pump = {kd_a_rad * t_ref / (2 * amp_v * pulse_s)}

* The preset reaches the filter through r_preset, so its step response has the slow pole of
* c_filter through r_preset + r_filter. The cell settled from a 0.3 V step to 1 mV in
* preset_settle_s, which is about ((r_preset + r_filter) c_filter + r_preset c_filter2)
* ln(300 r_preset / (r_preset + r_filter)), solved here in four fixed-point steps.
.param r_preset_0 = {preset_settle_s / ((c_filter + c_filter2) * ln(300))}
.param r_preset_1 = {max(1, (preset_settle_s / ln(max(2, 300 * r_preset_0 / (r_preset_0 + r_filter))) - r_filter * c_filter) / (c_filter + c_filter2))}
.param r_preset_2 = {max(1, (preset_settle_s / ln(max(2, 300 * r_preset_1 / (r_preset_1 + r_filter))) - r_filter * c_filter) / (c_filter + c_filter2))}
.param r_preset_3 = {max(1, (preset_settle_s / ln(max(2, 300 * r_preset_2 / (r_preset_2 + r_filter))) - r_filter * c_filter) / (c_filter + c_filter2))}
.param r_preset = {max(1, (preset_settle_s / ln(max(2, 300 * r_preset_3 / (r_preset_3 + r_filter))) - r_filter * c_filter) / (c_filter + c_filter2))}

* bridges and gates
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
.model tie_high d_pullup
.model toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p
.model delay_pulse d_buffer rise_delay=100p fall_delay=100p
.model delay_end d_buffer rise_delay={100p + pulse_s} fall_delay={100p + pulse_s}
.model pulse_gate d_and rise_delay=1p fall_delay=1p
.model delay_sample d_buffer rise_delay=30p fall_delay=30p
.model to_edge dac_bridge out_low=0 out_high=1 t_rise=5p t_fall=5p
.model pll_ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim"]

* reference, logic clock and register port
aref [ref] [d_ref] to_logic
ahigh d_high tie_high
adivide2 d_high d_ref null null d_half null toggle
adivide4 d_high d_half null null d_clk_logic null toggle
aport [ rst_n psel penable pwrite paddr7 paddr6 paddr5 paddr4 paddr3 paddr2 paddr1 paddr0 pwdata15
+ pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8 pwdata7 pwdata6 pwdata5 pwdata4
+ pwdata3 pwdata2 pwdata1 pwdata0 ] [ d_rst_n d_psel d_penable d_pwrite d_paddr7 d_paddr6 d_paddr5
+ d_paddr4 d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12
+ d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3
+ d_pwdata2 d_pwdata1 d_pwdata0 ] to_logic

* The logic sees one reset pulse after t = 0 whatever rst_n does, because Icarus takes an input
* that is low from the start as no edge and leaves the registers unknown.
vpower_up power_up vss pwl(0 1.2 2n 1.2 2.1n 0)
vpower_reset power_reset vss pwl(0 1.2 2n 1.2 2.1n 0 10n 0 10.1n 1.2)
apower [power_up power_reset] [d_power_up d_power_reset] to_logic
.model either d_or rise_delay=1p fall_delay=1p
areset_or [d_rst_n d_power_up] d_reset_or either
areset [d_reset_or d_power_reset] d_rst_logic pulse_gate

* pump pulse, 100 ps after the sampling edge
apulse_start d_ref d_pulse_start delay_pulse
apulse_end d_ref d_pulse_end delay_end
apulse [d_pulse_start ~d_pulse_end] d_pulse pulse_gate
apulse_analog [d_pulse] [pulse] to_unit

* control logic
alogic [ d_clk_logic d_rst_logic d_high d_beat_hi d_beat_lo d_out_lo d_in_lo d_in_hi d_out_hi
+ d_johnson3 d_johnson2 d_johnson1 d_johnson0 d_psel d_penable d_pwrite d_paddr7 d_paddr6 d_paddr5
+ d_paddr4 d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12
+ d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3
+ d_pwdata2 d_pwdata1 d_pwdata0 ] [ d_prdata15 d_prdata14 d_prdata13 d_prdata12 d_prdata11
+ d_prdata10 d_prdata9 d_prdata8 d_prdata7 d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2
+ d_prdata1 d_prdata0 d_pready d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_mid6 d_mid5 d_mid4 d_mid3
+ d_mid2 d_mid1 d_mid0 d_trim2 d_trim1 d_trim0 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1
+ d_preset0 d_preset_en d_pd_helper d_lock d_cal_fail ] pll_ctrl

* outputs of the logic
aoutputs [ d_prdata15 d_prdata14 d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9 d_prdata8
+ d_prdata7 d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0 d_pready d_lock ]
+ [ prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8 prdata7 prdata6 prdata5
+ prdata4 prdata3 prdata2 prdata1 prdata0 pready lock ] to_analog
acodes [ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1 d_mid0
+ d_trim2 d_trim1 d_trim0 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0 d_preset_en
+ d_pd_helper d_cal_fail ] [ coarse3 coarse2 coarse1 coarse0 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ trim2 trim1 trim0 preset5 preset4 preset3 preset2 preset1 preset0 preset_en pd_helper cal_fail ]
+ to_unit
bcoarse coarse_code vss v = 8 * v(coarse3) + 4 * v(coarse2) + 2 * v(coarse1) + v(coarse0)
bmid mid_code vss v = 64 * v(mid6) + 32 * v(mid5) + 16 * v(mid4) + 8 * v(mid3) + 4 * v(mid2)
+ + 2 * v(mid1) + v(mid0)
btrim pump_units vss v = 3 + 4 * v(trim2) + 2 * v(trim1) + v(trim0)
bpreset preset_level vss v = preset_v0 + preset_step_v * (32 * v(preset5) + 16 * v(preset4)
+ + 8 * v(preset3) + 4 * v(preset2) + 2 * v(preset1) + v(preset0))

* oscillator, excess phase in cycles on node phase
vtemp temp vss pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_start + ramp_time} {temp_end})
vshift shift vss pwl(0 {shift_first} {shift_start} {shift_first} {shift_start + shift_time} {shift_last})
.model osc ilm_osc f_band_0={f_band_0} f_band_1={f_band_1} f_band_2={f_band_2} f_band_3={f_band_3}
+ f_band_4={f_band_4} f_band_5={f_band_5} f_band_6={f_band_6} f_band_7={f_band_7}
+ f_band_8={f_band_8} f_band_9={f_band_9} f_band_10={f_band_10} f_band_11={f_band_11}
+ f_band_12={f_band_12} f_band_13={f_band_13} f_band_14={f_band_14} f_band_15={f_band_15}
+ mid_unit_hz={mid_unit_hz} kvco_hz_v={kvco_hz_v} tc_hz_k={tc_hz_k} temp_c={temp_c}
+ f_nominal={f_nominal}
nosc vtune coarse_code mid_code temp shift phase osc

* sampler. The carrier runs a whole number of cycles from one reference edge to the next, so
* the held voltage needs only the excess phase. It tracks for 30 ps only, because a held node
* that followed the beat during acquisition would force steps of a few picoseconds.
bsignal signal vss v = 2 * amp_v * sin(2 * pi * v(phase))
asample_end d_ref d_sample_end delay_sample
asample [d_ref ~d_sample_end] d_sample pulse_gate
asample_analog [d_sample] [sample] to_edge
ssample signal held sample vss sample_switch
.model sample_switch sw vt=0.5 vh=0.01 ron=1 roff=1e12
chold held vss 1p

* pump, filter and preset. The pump cell's gain per trim code is a table against trim 4, on
* pump_units (trim + 3).
bpump vtune vss i = gm_pump * pwl(v(pump_units), 3, pump_gain_0, 4, pump_gain_1, 5, pump_gain_2,
+ 6, pump_gain_3, 7, pump_gain_4, 8, pump_gain_5, 9, pump_gain_6, 10, pump_gain_7) * v(held) * v(pulse)
rfilter vtune zero {r_filter}
cfilter zero vss {c_filter}
cfilter2 vtune vss {c_filter2}
spreset vtune preset_level preset_en vss preset_switch
.model preset_switch sw vt=0.5 vh=0.01 ron={r_preset} roff=1e12

* phase monitor and tune window
vbeat_hi threshold_hi vss {amp_v}
vbeat_lo threshold_lo vss {-amp_v}
vout_lo threshold_out_lo vss {window_out_lo}
vin_lo threshold_in_lo vss {window_in_lo}
vin_hi threshold_in_hi vss {window_in_hi}
vout_hi threshold_out_hi vss {window_out_hi}
abeat_hi [%vd(held threshold_hi)] [d_beat_hi] compare
abeat_lo [%vd(threshold_lo held)] [d_beat_lo] compare
aout_lo [%vd(threshold_out_lo vtune)] [d_out_lo] compare
ain_lo [%vd(threshold_in_lo vtune)] [d_in_lo] compare
ain_hi [%vd(vtune threshold_in_hi)] [d_in_hi] compare
aout_hi [%vd(vtune threshold_out_hi)] [d_out_hi] compare

* helper ring. State k of the Johnson counter spans cycles 16k to 16k+15 of the total count,
* so bit i is high while (cycles - 16 (i + 1)) modulo 128 is below 64. While pd_helper is high
* the ring stands in state 0000, as the powered-down helper does, which also spares the solver
* eight comparator edges every 10 ns through a locked run.
bjohnson0 ring0 vss v = (1 - v(pd_helper)) * sin(2 * pi * (f_nominal * time + v(phase) - 16) / 128)
+ - 0.5 * v(pd_helper)
ajohnson0 [%v(ring0)] [d_johnson0] compare
bjohnson1 ring1 vss v = (1 - v(pd_helper)) * sin(2 * pi * (f_nominal * time + v(phase) - 32) / 128)
+ - 0.5 * v(pd_helper)
ajohnson1 [%v(ring1)] [d_johnson1] compare
bjohnson2 ring2 vss v = (1 - v(pd_helper)) * sin(2 * pi * (f_nominal * time + v(phase) - 48) / 128)
+ - 0.5 * v(pd_helper)
ajohnson2 [%v(ring2)] [d_johnson2] compare
bjohnson3 ring3 vss v = (1 - v(pd_helper)) * sin(2 * pi * (f_nominal * time + v(phase) - 64) / 128)
+ - 0.5 * v(pd_helper)
ajohnson3 [%v(ring3)] [d_johnson3] compare

* outputs at half the oscillator, with the carrier drawn only when carrier=1
bouti_p outi_p_source vss v = v(vcc) - 0.25 + 0.2 * carrier * sin(2 * pi * ((f_nominal * time + v(phase)) / 2))
routi_p outi_p_source outi_p 50
bouti_n outi_n_source vss v = v(vcc) - 0.25 - 0.2 * carrier * sin(2 * pi * ((f_nominal * time + v(phase)) / 2))
routi_n outi_n_source outi_n 50
boutq_p outq_p_source vss v = v(vcc) - 0.25 + 0.2 * carrier * sin(2 * pi * ((f_nominal * time + v(phase)) / 2 - 0.25))
routq_p outq_p_source outq_p 50
boutq_n outq_n_source vss v = v(vcc) - 0.25 - 0.2 * carrier * sin(2 * pi * ((f_nominal * time + v(phase)) / 2 - 0.25))
routq_n outq_n_source outq_n 50
rvcc vcc vss 1meg
rvdd vdd vss 1meg
.ends ilmsubsampler_model
