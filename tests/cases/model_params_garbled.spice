* parameter file with a stray line
.param f_band_0 = 1.4e10
kd_a_rad 5.6e-6
