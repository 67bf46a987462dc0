v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=ep}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -680 0 0 {name=p3 lab=mid_n[63:0]}
C {ipin.sym} -200 -640 0 0 {name=p4 lab=v_half}
C {iopin.sym} -200 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp[63:0]
model=cap_cmim
w=1.15e-6
l=1.15e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ep}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp[63:0]}
T {coupling, limits unit step} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mp[63:0]
l=0.5u
w=0.5u
ng=1
m=1
model="sg13_lv_nmos rfmode=1"
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=mid_n[63:0]}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=gp[63:0]}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=mid_n[63:0]}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=mid_n[63:0]}
T {varactor for a 5 mhz unit} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rp[63:0]
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=gp[63:0]}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=v_half}
T {gate bias at v_half, low loss} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cn[63:0]
model=cap_cmim
w=1.15e-6
l=1.15e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=gn[63:0]}
T {coupling, limits unit step} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mn[63:0]
l=0.5u
w=0.5u
ng=1
m=1
model="sg13_lv_nmos rfmode=1"
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=mid_n[63:0]}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=gn[63:0]}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=mid_n[63:0]}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=mid_n[63:0]}
T {varactor for a 5 mhz unit} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=Rn[63:0]
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=gn[63:0]}
C {lab_pin.sym} 1500 30 0 0 {name=l16 sig_type=std_logic lab=v_half}
T {gate bias at v_half, low loss} 1530 -60 0 0 0.2 0.2 {}
