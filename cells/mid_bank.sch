v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ep}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=mid_n[63:0]}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=v_half}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {v_half is not used inside, the gates take their own bias from vdd} -420 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -270 0 0 {name=l1 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 100 -240 0 0 {name=Cp[63:0]
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
N 0 -270 100 -270 {}
T {coupling, sets the unit step and the gate swing} 120 -265 0 0 0.2 0.2 {}
N 100 -210 100 -180 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -180 0 0 {name=Mp[63:0]
l=0.5u
w=1.0u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 100 -180 200 -180 {}
C {lab_pin.sym} 100 -180 0 1 {name=l2 sig_type=std_logic lab=gp[63:0]}
T {unit varactor, bulk on vss, in while its mid_n is low; plain model, the rf form doubles the oscillator run time} 260 -240 0 0 0.2 0.2 {}
N 240 -210 240 -230 {}
N 240 -230 320 -230 {}
N 320 -230 320 -180 {}
N 240 -150 240 -130 {}
N 240 -130 320 -130 {}
N 320 -130 320 -180 {}
N 320 -180 360 -180 {}
C {lab_pin.sym} 360 -180 0 1 {name=l3 sig_type=std_logic lab=mid_n[63:0]}
N 240 -180 280 -180 {}
C {lab_pin.sym} 280 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 -120 0 0 {name=Rp[63:0]
w=0.5e-6
l=30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 100 -180 100 -150 {}
N 100 -90 100 -60 {}
C {lab_pin.sym} 100 -60 0 0 {name=l5 sig_type=std_logic lab=vgate}
T {gate bias, short to keep its substrate capacitance off the gate} 120 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l6 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cn[63:0]
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
N 0 70 100 70 {}
T {coupling, sets the unit step and the gate swing} 120 75 0 0 0.2 0.2 {}
N 100 130 100 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 0 {name=Mn[63:0]
l=0.5u
w=1.0u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 100 160 200 160 {}
C {lab_pin.sym} 100 160 0 1 {name=l7 sig_type=std_logic lab=gn[63:0]}
T {unit varactor, bulk on vss, in while its mid_n is low; plain model, the rf form doubles the oscillator run time} 260 100 0 0 0.2 0.2 {}
N 240 130 240 110 {}
N 240 110 320 110 {}
N 320 110 320 160 {}
N 240 190 240 210 {}
N 240 210 320 210 {}
N 320 210 320 160 {}
N 320 160 360 160 {}
C {lab_pin.sym} 360 160 0 1 {name=l8 sig_type=std_logic lab=mid_n[63:0]}
N 240 160 280 160 {}
C {lab_pin.sym} 280 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 220 0 0 {name=Rn[63:0]
w=0.5e-6
l=30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 100 160 100 190 {}
N 100 250 100 280 {}
C {lab_pin.sym} 100 280 0 0 {name=l10 sig_type=std_logic lab=vgate}
T {gate bias, short to keep its substrate capacitance off the gate} 120 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -260 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=Rb1
w=0.5e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 700 -260 700 -230 {}
T {with rb2 sets vgate at 0.75 vdd, about 10 ua} 720 -205 0 0 0.2 0.2 {}
N 700 -170 700 -140 {}
C {lab_pin.sym} 700 -140 0 0 {name=l12 sig_type=std_logic lab=vgate}
C {sg13g2_pr/rppd.sym} 700 -80 0 0 {name=Rb2
w=0.5e-6
l=138e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 700 -140 700 -110 {}
N 700 -50 700 -20 {}
C {lab_pin.sym} 700 -20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 -80 0 0 {name=Cb
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 700 -140 860 -140 {}
N 860 -140 860 -110 {}
N 860 -50 860 -20 {}
C {lab_pin.sym} 860 -20 0 0 {name=l14 sig_type=std_logic lab=vss}
T {decoupling, holds vgate under 128 gates} 880 -85 0 0 0.2 0.2 {}
