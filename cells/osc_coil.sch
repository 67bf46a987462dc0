v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=bp}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=bn}
C {iopin.sym} -200 -680 0 0 {name=p3 lab=ct}
C {iopin.sym} -200 -640 0 0 {name=p4 lab=vss}
C {ind.sym} 0 0 0 0 {name=L1
value=0.2925n
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mp}
T {half coil, 0.585 nh differential, centres the bands on the range at slow 125 c and fast -40 c} 30 -60 0 0 0.2 0.2 {}
C {res.sym} 300 0 0 0 {name=R1
value=2.352
m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=mp}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=ct}
T {series loss for q 10 at 12.8 ghz with 0.2925 nh} 330 -60 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=R2
value=2.352
m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=ct}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=mn}
T {series loss for q 10 at 12.8 ghz with 0.2925 nh} 630 -60 0 0 0.2 0.2 {}
C {ind.sym} 900 0 0 0 {name=L2
value=0.2925n
m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=mn}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=bn}
T {half coil, 0.585 nh differential, centres the bands on the range at slow 125 c and fast -40 c} 930 -60 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C1
value=10f
m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {end capacitance to substrate} 1230 -60 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=C2
value=10f
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {end capacitance to substrate} 1530 -60 0 0 0.2 0.2 {}
