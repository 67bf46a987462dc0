v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=bp}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=bn}
C {iopin.sym} -200 -680 0 0 {name=p3 lab=ep}
C {iopin.sym} -200 -640 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -600 0 0 {name=p5 lab=coarse[3:0]}
C {iopin.sym} -200 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -520 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb0p
model=cap_cmim
w=2.10e-6
l=2.10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sb0p}
T {c3 unit x1, half of the bit} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cb0n
model=cap_cmim
w=2.10e-6
l=2.10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=sb0n}
T {c3 unit x1, half of the bit} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mb0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=sb0p}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=sb0n}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switch x1, q above 20 when on} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rb0p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=sb0p}
C {lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=nb0}
T {switch node bias, far above tank} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rb0n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=sb0n}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=nb0}
T {switch node bias, far above tank} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Ce0p
model=cap_cmim
w=2.10e-6
l=2.10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=se0p}
T {c2 unit x1, half of the bit} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Ce0n
model=cap_cmim
w=2.10e-6
l=2.10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 1800 30 0 0 {name=l16 sig_type=std_logic lab=se0n}
T {c2 unit x1, half of the bit} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Me0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l17 sig_type=std_logic lab=se0p}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=se0n}
C {lab_pin.sym} 2120 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switch x1, q above 20 when on} 2130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Re0p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=se0p}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=nb0}
T {switch node bias, far above tank} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=Re0n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 230 0 0 {name=l23 sig_type=std_logic lab=se0n}
C {lab_pin.sym} 300 290 0 0 {name=l24 sig_type=std_logic lab=nb0}
T {switch node bias, far above tank} 330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=Rt0
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 290 0 0 {name=l26 sig_type=std_logic lab=nb0}
T {half-vdd bias, 3 ua when low} 630 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=Rl0
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 230 0 0 {name=l27 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 900 290 0 0 {name=l28 sig_type=std_logic lab=vss}
T {half-vdd bias, 3 ua when low} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=Mk0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l29 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1180 260 0 0 {name=l30 sig_type=std_logic lab=coarse[0]}
C {lab_pin.sym} 1220 290 0 0 {name=l31 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1220 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pulls bias to vlow when bit high} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=Cd0
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l33 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1500 290 0 0 {name=l34 sig_type=std_logic lab=vss}
T {bias node decoupling} 1530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=Cb1p
model=cap_cmim
w=2.97e-6
l=2.97e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l35 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1800 290 0 0 {name=l36 sig_type=std_logic lab=sb1p}
T {c3 unit x2, half of the bit} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=Cb1n
model=cap_cmim
w=2.97e-6
l=2.97e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2100 290 0 0 {name=l38 sig_type=std_logic lab=sb1n}
T {c3 unit x2, half of the bit} 2130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mb1
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=sb1p}
C {lab_pin.sym} -20 520 0 0 {name=l40 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=sb1n}
C {lab_pin.sym} 20 520 0 0 {name=l42 sig_type=std_logic lab=vss}
T {switch x2, q above 20 when on} 30 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=Rb1p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 490 0 0 {name=l43 sig_type=std_logic lab=sb1p}
C {lab_pin.sym} 300 550 0 0 {name=l44 sig_type=std_logic lab=nb1}
T {switch node bias, far above tank} 330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=Rb1n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 490 0 0 {name=l45 sig_type=std_logic lab=sb1n}
C {lab_pin.sym} 600 550 0 0 {name=l46 sig_type=std_logic lab=nb1}
T {switch node bias, far above tank} 630 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=Ce1p
model=cap_cmim
w=2.97e-6
l=2.97e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l47 sig_type=std_logic lab=ep}
C {lab_pin.sym} 900 550 0 0 {name=l48 sig_type=std_logic lab=se1p}
T {c2 unit x2, half of the bit} 930 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=Ce1n
model=cap_cmim
w=2.97e-6
l=2.97e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 1200 550 0 0 {name=l50 sig_type=std_logic lab=se1n}
T {c2 unit x2, half of the bit} 1230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=Me1
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l51 sig_type=std_logic lab=se1p}
C {lab_pin.sym} 1480 520 0 0 {name=l52 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 1520 550 0 0 {name=l53 sig_type=std_logic lab=se1n}
C {lab_pin.sym} 1520 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {switch x2, q above 20 when on} 1530 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=Re1p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 490 0 0 {name=l55 sig_type=std_logic lab=se1p}
C {lab_pin.sym} 1800 550 0 0 {name=l56 sig_type=std_logic lab=nb1}
T {switch node bias, far above tank} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=Re1n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l57 sig_type=std_logic lab=se1n}
C {lab_pin.sym} 2100 550 0 0 {name=l58 sig_type=std_logic lab=nb1}
T {switch node bias, far above tank} 2130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=Rt1
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 750 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 810 0 0 {name=l60 sig_type=std_logic lab=nb1}
T {half-vdd bias, 3 ua when low} 30 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=Rl1
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 750 0 0 {name=l61 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 300 810 0 0 {name=l62 sig_type=std_logic lab=vss}
T {half-vdd bias, 3 ua when low} 330 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=Mk1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l63 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 580 780 0 0 {name=l64 sig_type=std_logic lab=coarse[1]}
C {lab_pin.sym} 620 810 0 0 {name=l65 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 620 780 0 0 {name=l66 sig_type=std_logic lab=vss}
T {pulls bias to vlow when bit high} 630 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=Cd1
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l67 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 900 810 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bias node decoupling} 930 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=Cb2p
model=cap_cmim
w=4.20e-6
l=4.20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l69 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1200 810 0 0 {name=l70 sig_type=std_logic lab=sb2p}
T {c3 unit x4, half of the bit} 1230 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=Cb2n
model=cap_cmim
w=4.20e-6
l=4.20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l71 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1500 810 0 0 {name=l72 sig_type=std_logic lab=sb2n}
T {c3 unit x4, half of the bit} 1530 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=Mb2
l=0.13u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l73 sig_type=std_logic lab=sb2p}
C {lab_pin.sym} 1780 780 0 0 {name=l74 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 1820 810 0 0 {name=l75 sig_type=std_logic lab=sb2n}
C {lab_pin.sym} 1820 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {switch x4, q above 20 when on} 1830 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=Rb2p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l77 sig_type=std_logic lab=sb2p}
C {lab_pin.sym} 2100 810 0 0 {name=l78 sig_type=std_logic lab=nb2}
T {switch node bias, far above tank} 2130 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rb2n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l79 sig_type=std_logic lab=sb2n}
C {lab_pin.sym} 0 1070 0 0 {name=l80 sig_type=std_logic lab=nb2}
T {switch node bias, far above tank} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=Ce2p
model=cap_cmim
w=4.20e-6
l=4.20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l81 sig_type=std_logic lab=ep}
C {lab_pin.sym} 300 1070 0 0 {name=l82 sig_type=std_logic lab=se2p}
T {c2 unit x4, half of the bit} 330 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=Ce2n
model=cap_cmim
w=4.20e-6
l=4.20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 600 1070 0 0 {name=l84 sig_type=std_logic lab=se2n}
T {c2 unit x4, half of the bit} 630 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=Me2
l=0.13u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l85 sig_type=std_logic lab=se2p}
C {lab_pin.sym} 880 1040 0 0 {name=l86 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 920 1070 0 0 {name=l87 sig_type=std_logic lab=se2n}
C {lab_pin.sym} 920 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {switch x4, q above 20 when on} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=Re2p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l89 sig_type=std_logic lab=se2p}
C {lab_pin.sym} 1200 1070 0 0 {name=l90 sig_type=std_logic lab=nb2}
T {switch node bias, far above tank} 1230 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=Re2n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1010 0 0 {name=l91 sig_type=std_logic lab=se2n}
C {lab_pin.sym} 1500 1070 0 0 {name=l92 sig_type=std_logic lab=nb2}
T {switch node bias, far above tank} 1530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1040 0 0 {name=Rt2
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1070 0 0 {name=l94 sig_type=std_logic lab=nb2}
T {half-vdd bias, 3 ua when low} 1830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1040 0 0 {name=Rl2
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l95 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2100 1070 0 0 {name=l96 sig_type=std_logic lab=vss}
T {half-vdd bias, 3 ua when low} 2130 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mk2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l97 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -20 1300 0 0 {name=l98 sig_type=std_logic lab=coarse[2]}
C {lab_pin.sym} 20 1330 0 0 {name=l99 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 20 1300 0 0 {name=l100 sig_type=std_logic lab=vss}
T {pulls bias to vlow when bit high} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=Cd2
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l101 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 300 1330 0 0 {name=l102 sig_type=std_logic lab=vss}
T {bias node decoupling} 330 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=Cb3p
model=cap_cmim
w=5.93e-6
l=5.93e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l103 sig_type=std_logic lab=bp}
C {lab_pin.sym} 600 1330 0 0 {name=l104 sig_type=std_logic lab=sb3p}
T {c3 unit x8, half of the bit} 630 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1300 0 0 {name=Cb3n
model=cap_cmim
w=5.93e-6
l=5.93e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l105 sig_type=std_logic lab=bn}
C {lab_pin.sym} 900 1330 0 0 {name=l106 sig_type=std_logic lab=sb3n}
T {c3 unit x8, half of the bit} 930 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mb3
l=0.13u
w=19.2u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l107 sig_type=std_logic lab=sb3p}
C {lab_pin.sym} 1180 1300 0 0 {name=l108 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1220 1330 0 0 {name=l109 sig_type=std_logic lab=sb3n}
C {lab_pin.sym} 1220 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
T {switch x8, q above 20 when on} 1230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=Rb3p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l111 sig_type=std_logic lab=sb3p}
C {lab_pin.sym} 1500 1330 0 0 {name=l112 sig_type=std_logic lab=nb3}
T {switch node bias, far above tank} 1530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=Rb3n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l113 sig_type=std_logic lab=sb3n}
C {lab_pin.sym} 1800 1330 0 0 {name=l114 sig_type=std_logic lab=nb3}
T {switch node bias, far above tank} 1830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=Ce3p
model=cap_cmim
w=5.93e-6
l=5.93e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l115 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2100 1330 0 0 {name=l116 sig_type=std_logic lab=se3p}
T {c2 unit x8, half of the bit} 2130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=Ce3n
model=cap_cmim
w=5.93e-6
l=5.93e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 1590 0 0 {name=l118 sig_type=std_logic lab=se3n}
T {c2 unit x8, half of the bit} 30 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=Me3
l=0.13u
w=19.2u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l119 sig_type=std_logic lab=se3p}
C {lab_pin.sym} 280 1560 0 0 {name=l120 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 320 1590 0 0 {name=l121 sig_type=std_logic lab=se3n}
C {lab_pin.sym} 320 1560 0 0 {name=l122 sig_type=std_logic lab=vss}
T {switch x8, q above 20 when on} 330 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=Re3p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1530 0 0 {name=l123 sig_type=std_logic lab=se3p}
C {lab_pin.sym} 600 1590 0 0 {name=l124 sig_type=std_logic lab=nb3}
T {switch node bias, far above tank} 630 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=Re3n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1530 0 0 {name=l125 sig_type=std_logic lab=se3n}
C {lab_pin.sym} 900 1590 0 0 {name=l126 sig_type=std_logic lab=nb3}
T {switch node bias, far above tank} 930 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1560 0 0 {name=Rt3
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1590 0 0 {name=l128 sig_type=std_logic lab=nb3}
T {half-vdd bias, 3 ua when low} 1230 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1560 0 0 {name=Rl3
w=0.5e-6
l=67.54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1530 0 0 {name=l129 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1500 1590 0 0 {name=l130 sig_type=std_logic lab=vss}
T {half-vdd bias, 3 ua when low} 1530 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=Mk3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l131 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1780 1560 0 0 {name=l132 sig_type=std_logic lab=coarse[3]}
C {lab_pin.sym} 1820 1590 0 0 {name=l133 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1820 1560 0 0 {name=l134 sig_type=std_logic lab=vss}
T {pulls bias to vlow when bit high} 1830 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1560 0 0 {name=Cd3
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 0 {name=l135 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2100 1590 0 0 {name=l136 sig_type=std_logic lab=vss}
T {bias node decoupling} 2130 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=Rv1
w=1e-6
l=53.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1850 0 0 {name=l138 sig_type=std_logic lab=vlow}
T {vlow near 0.15 v, 75 ua} 30 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=Rv2
w=1e-6
l=7.47e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1790 0 0 {name=l139 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 300 1850 0 0 {name=l140 sig_type=std_logic lab=vss}
T {stiff against four bias dividers} 330 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1820 0 0 {name=Cv
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1790 0 0 {name=l141 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 600 1850 0 0 {name=l142 sig_type=std_logic lab=vss}
T {vlow decoupling} 630 1760 0 0 0.2 0.2 {}
