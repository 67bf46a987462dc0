frequency helper from a 6.4 GHz CML source, started in an illegal Johnson state

.option method=trap

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vref vcc_ref 0 {vcc}

* tail reference from kit devices, stands in for the bias cell
xrref vcc_ref vb_tail 0 rppd w=0.5u l=15u b=0
xqref vb_tail vb_tail vref_e 0 npn13G2 Nx=1
xrrefe vref_e 0 0 rppd w=0.5u l=0.7u b=0

* 6.4 GHz I/Q at divider levels, 200 ohm rppd source like the divider load
vip ip_s 0 pulse(2.2 2.5 0 20p 20p 58.125p 156.25p)
vin in_s 0 pulse(2.5 2.2 0 20p 20p 58.125p 156.25p)
vqp qp_s 0 pulse(2.2 2.5 39.0625p 20p 20p 58.125p 156.25p)
vqn qn_s 0 pulse(2.5 2.2 39.0625p 20p 20p 58.125p 156.25p)
xrip ip_s ip 0 rppd w=2u l=1.27u b=0
xrin in_s in 0 rppd w=2u l=1.27u b=0
xrqp qp_s qp 0 rppd w=2u l=1.27u b=0
xrqn qn_s qn 0 rppd w=2u l=1.27u b=0

* power-down from 30 ns, driven like a logic output
vpd pd_s 0 pwl(0 0 30n 0 30.1n {vdd})
rpd pd_s pd 1k

xhelp ip in qp qn pd j3 j2 j1 j0 vb_tail vcc vdd 0 freq_helper
cj3 j3 0 5f

* static copies, helper on and off, for the load that I and Q each see, on their own supply and tail reference
vccs vccs 0 {vcc}
vdds vdds 0 {vdd}
xrrefs vccs vb_tails 0 rppd w=0.5u l=15u b=0
xqrefs vb_tails vb_tails vrefs_e 0 npn13G2 Nx=1
xrrefes vrefs_e 0 0 rppd w=0.5u l=0.7u b=0
vonip onip 0 dc 2.35 ac 1
vonin onin 0 2.35
vonqp onqp 0 dc 2.35 ac 1
vonqn onqn 0 2.35
voffip offip 0 dc 2.35 ac 1
voffin offin 0 2.35
voffqp offqp 0 dc 2.35 ac 1
voffqn offqn 0 2.35
vpdoff pdoff 0 {vdd}
xhon onip onin onqp onqn 0 k3 k2 k1 k0 vb_tails vccs vdds 0 freq_helper
xhoff offip offin offqp offqn pdoff m3 m2 m1 m0 vb_tails vccs vdds 0 freq_helper

* johnson 1001 (f3 = j3, f2 = not j2, f1 = j1, f0 = not j0) is five clocks from the legal ring
.ic v(xhelp.f3)=1.2 v(xhelp.f2)=1.2 v(xhelp.f1)=0 v(xhelp.f0)=0

.control
set num_threads=1
ac lin 1 6.4e9 6.4e9
let omega = 2*pi*6.4e9
let load_i = abs(imag(i(vonip)))/omega*1e15
let load_q = abs(imag(i(vonqp)))/omega*1e15
let load_i_off = abs(imag(i(voffip)))/omega*1e15
let load_q_off = abs(imag(i(voffqp)))/omega*1e15
let load_diff = load_i - load_q
let load_diff_off = load_i_off - load_q_off
echo helper_load_i_ff = $&load_i
echo helper_load_q_ff = $&load_q
echo helper_load_iq_diff_ff = $&load_diff
echo helper_load_i_off_ff = $&load_i_off
echo helper_load_q_off_ff = $&load_q_off
echo helper_load_iq_diff_off_ff = $&load_diff_off
tran 3.125p 34n 0 3.125p

let b0 = v(j0) gt 0.6
let b1 = v(j1) gt 0.6
let b2 = v(j2) gt 0.6
let b3 = v(j3) gt 0.6
let code = b0 + 2 * b1 + 4 * b2 + 8 * b3
meas tran start_state find code at=50p

* legal ring: 0 1 3 7 15 14 12 8
let legal = (code eq 0) + (code eq 1) + (code eq 3) + (code eq 7) + (code eq 15) + (code eq 14) + (code eq 12) + (code eq 8)
meas tran legal_min min legal from=12n to=29n
let states_seen = 0
foreach state 0 1 3 7 15 14 12 8
  let hit = code eq $state
  meas tran seen max hit from=12n to=29n
  let states_seen = states_seen + seen
end
echo states_seen = $&states_seen
if legal_min > 0.5
  echo recovered = 1
else
  echo recovered = 0
end

* johnson bits run at 50% duty, so two successive crossings of j3 give half a period
meas tran t_first when v(j3)=0.6 cross=1 from=12n
meas tran t_second when v(j3)=0.6 cross=2 from=12n
let f_helper = 0.5e-6 / (t_second - t_first)
echo f_helper_mhz = $&f_helper

meas tran icc_on avg i(vcc) from=12n to=29n
meas tran idd_on avg i(vdd) from=12n to=29n
meas tran icc_pd avg i(vcc) from=32n to=34n
meas tran idd_pd avg i(vdd) from=32n to=34n
meas tran johnson_pd_max max v(j3) from=32n to=34n
let i_on = -1000 * icc_on
let i_pd = -1000 * icc_pd
let id_on = -1000 * idd_on
let id_pd = -1000 * idd_pd
echo i_vcc_ma = $&i_on
echo i_vdd_ma = $&id_on
echo i_vcc_pd_ma = $&i_pd
echo i_vdd_pd_ma = $&id_pd
.endc

.end
