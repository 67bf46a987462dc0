* parameter file without one code of the pump gain table
.param f_band_0 = 1
.param f_band_15 = 1
.param mid_unit_hz = 1
.param kvco_hz_v = 1
.param tc_hz_k = 1
.param temp_c = 1
.param pulse_s = 1
.param amp_v = 1
.param preset_v0 = 1
.param preset_step_v = 1
.param preset_settle_s = 1
.param r_filter = 1
.param c_filter = 1
.param c_filter2 = 1
.param window_out_lo = 1
.param window_in_lo = 1
.param window_in_hi = 1
.param window_out_hi = 1
.param pump_gain_0 = 1
.param pump_gain_1 = 1
.param pump_gain_2 = 1
.param pump_gain_3 = 1
.param pump_gain_4 = 1
.param pump_gain_6 = 1
.param pump_gain_7 = 1
.param kd_a_rad = 1
