v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=bp}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=bn}
C {iopin.sym} -600 -620 0 0 {name=p3 lab=ep}
C {iopin.sym} -600 -580 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=coarse[3:0]}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 200 -360 0 0 {name=l1 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 200 -330 0 0 {name=Cb0p
model=cap_cmim
w=2.44e-6
l=2.44e-6
m=1
spiceprefix=X}
N 200 -360 200 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -270 0 0 {name=Mb0
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -210 2 0 {name=Cb0n
model=cap_cmim
w=2.44e-6
l=2.44e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -160 0 0 {name=l2 sig_type=std_logic lab=bn}
N 200 -180 200 -160 {}
N 160 -270 140 -270 {}
C {lab_pin.sym} 140 -270 0 0 {name=l3 sig_type=std_logic lab=coarse[0]}
N 200 -270 240 -270 {}
C {lab_pin.sym} 240 -270 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 80 -330 0 0 {name=Rb0p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 80 -300 200 -300 {}
N 80 -360 80 -380 {}
C {lab_pin.sym} 80 -380 0 0 {name=l5 sig_type=std_logic lab=nb0}
C {sg13g2_pr/rppd.sym} 80 -210 0 0 {name=Rb0n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 80 -240 200 -240 {}
N 80 -180 80 -160 {}
C {lab_pin.sym} 80 -160 0 0 {name=l6 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 200 -300 0 1 {name=l7 sig_type=std_logic lab=sb0p}
C {lab_pin.sym} 200 -240 0 1 {name=l8 sig_type=std_logic lab=sb0n}
T {c3 position, half of the bit} 220 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 40 0 0 {name=l9 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 200 70 0 0 {name=Ce0p
model=cap_cmim
w=2.44e-6
l=2.44e-6
m=1
spiceprefix=X}
N 200 40 200 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 130 0 0 {name=Me0
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 190 2 0 {name=Ce0n
model=cap_cmim
w=2.44e-6
l=2.44e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 240 0 0 {name=l10 sig_type=std_logic lab=en}
N 200 220 200 240 {}
N 160 130 140 130 {}
C {lab_pin.sym} 140 130 0 0 {name=l11 sig_type=std_logic lab=coarse[0]}
N 200 130 240 130 {}
C {lab_pin.sym} 240 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 80 70 0 0 {name=Re0p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 80 100 200 100 {}
N 80 40 80 20 {}
C {lab_pin.sym} 80 20 0 0 {name=l13 sig_type=std_logic lab=nb0}
C {sg13g2_pr/rppd.sym} 80 190 0 0 {name=Re0n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 80 160 200 160 {}
N 80 220 80 240 {}
C {lab_pin.sym} 80 240 0 0 {name=l14 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 200 100 0 1 {name=l15 sig_type=std_logic lab=se0p}
C {lab_pin.sym} 200 160 0 1 {name=l16 sig_type=std_logic lab=se0n}
T {c2 position, half of the bit} 220 10 0 0 0.2 0.2 {}
T {2.44e-6 um units for binary weight 1} 260 -270 0 0 0.2 0.2 {}
T {switch 3.2u, branch q 9.9 on and 11.1 off at 12.8 ghz (ac, typical)} 260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 360 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 390 0 0 {name=Rt0
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 360 200 360 {}
N 200 420 200 440 {}
C {sg13g2_pr/rppd.sym} 200 470 0 0 {name=Rl0
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 440 200 440 {}
N 200 500 200 520 {}
C {lab_pin.sym} 200 520 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 440 0 1 {name=l19 sig_type=std_logic lab=nb0}
T {half vdd while the bit is low, 8 ua} 220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 470 0 0 {name=Mk0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 200 440 400 440 {}
N 360 470 320 470 {}
C {lab_pin.sym} 320 470 0 0 {name=l20 sig_type=std_logic lab=coarse[0]}
N 400 500 400 540 {}
C {lab_pin.sym} 400 540 0 0 {name=l21 sig_type=std_logic lab=vlow}
N 400 470 440 470 {}
C {lab_pin.sym} 440 470 0 1 {name=l22 sig_type=std_logic lab=vss}
T {pulls the switch nodes to vlow while the bit is high} 420 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 470 0 0 {name=Cd0
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
N 400 440 540 440 {}
N 540 500 540 520 {}
C {lab_pin.sym} 540 520 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -360 0 0 {name=l24 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 800 -330 0 0 {name=Cb1p
model=cap_cmim
w=3.45e-6
l=3.45e-6
m=1
spiceprefix=X}
N 800 -360 800 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -270 0 0 {name=Mb1
l=0.13u
w=6.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -210 2 0 {name=Cb1n
model=cap_cmim
w=3.45e-6
l=3.45e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -160 0 0 {name=l25 sig_type=std_logic lab=bn}
N 800 -180 800 -160 {}
N 760 -270 740 -270 {}
C {lab_pin.sym} 740 -270 0 0 {name=l26 sig_type=std_logic lab=coarse[1]}
N 800 -270 840 -270 {}
C {lab_pin.sym} 840 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 680 -330 0 0 {name=Rb1p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 -300 800 -300 {}
N 680 -360 680 -380 {}
C {lab_pin.sym} 680 -380 0 0 {name=l28 sig_type=std_logic lab=nb1}
C {sg13g2_pr/rppd.sym} 680 -210 0 0 {name=Rb1n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 -240 800 -240 {}
N 680 -180 680 -160 {}
C {lab_pin.sym} 680 -160 0 0 {name=l29 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 800 -300 0 1 {name=l30 sig_type=std_logic lab=sb1p}
C {lab_pin.sym} 800 -240 0 1 {name=l31 sig_type=std_logic lab=sb1n}
T {c3 position, half of the bit} 820 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 40 0 0 {name=l32 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 800 70 0 0 {name=Ce1p
model=cap_cmim
w=3.45e-6
l=3.45e-6
m=1
spiceprefix=X}
N 800 40 800 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 130 0 0 {name=Me1
l=0.13u
w=6.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 190 2 0 {name=Ce1n
model=cap_cmim
w=3.45e-6
l=3.45e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 240 0 0 {name=l33 sig_type=std_logic lab=en}
N 800 220 800 240 {}
N 760 130 740 130 {}
C {lab_pin.sym} 740 130 0 0 {name=l34 sig_type=std_logic lab=coarse[1]}
N 800 130 840 130 {}
C {lab_pin.sym} 840 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 680 70 0 0 {name=Re1p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 100 800 100 {}
N 680 40 680 20 {}
C {lab_pin.sym} 680 20 0 0 {name=l36 sig_type=std_logic lab=nb1}
C {sg13g2_pr/rppd.sym} 680 190 0 0 {name=Re1n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 160 800 160 {}
N 680 220 680 240 {}
C {lab_pin.sym} 680 240 0 0 {name=l37 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 800 100 0 1 {name=l38 sig_type=std_logic lab=se1p}
C {lab_pin.sym} 800 160 0 1 {name=l39 sig_type=std_logic lab=se1n}
T {c2 position, half of the bit} 820 10 0 0 0.2 0.2 {}
T {3.45e-6 um units for binary weight 2} 860 -270 0 0 0.2 0.2 {}
T {switch 6.4u, branch q 9.9 on and 13.5 off at 12.8 ghz (ac, typical)} 860 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 360 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 800 390 0 0 {name=Rt1
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 800 360 800 360 {}
N 800 420 800 440 {}
C {sg13g2_pr/rppd.sym} 800 470 0 0 {name=Rl1
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 800 440 800 440 {}
N 800 500 800 520 {}
C {lab_pin.sym} 800 520 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l42 sig_type=std_logic lab=nb1}
T {half vdd while the bit is low, 8 ua} 820 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 470 0 0 {name=Mk1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 800 440 1000 440 {}
N 960 470 920 470 {}
C {lab_pin.sym} 920 470 0 0 {name=l43 sig_type=std_logic lab=coarse[1]}
N 1000 500 1000 540 {}
C {lab_pin.sym} 1000 540 0 0 {name=l44 sig_type=std_logic lab=vlow}
N 1000 470 1040 470 {}
C {lab_pin.sym} 1040 470 0 1 {name=l45 sig_type=std_logic lab=vss}
T {pulls the switch nodes to vlow while the bit is high} 1020 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 470 0 0 {name=Cd1
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
N 1000 440 1140 440 {}
N 1140 500 1140 520 {}
C {lab_pin.sym} 1140 520 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -360 0 0 {name=l47 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1400 -330 0 0 {name=Cb2p
model=cap_cmim
w=4.88e-6
l=4.88e-6
m=1
spiceprefix=X}
N 1400 -360 1400 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -270 0 0 {name=Mb2
l=0.13u
w=12.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -210 2 0 {name=Cb2n
model=cap_cmim
w=4.88e-6
l=4.88e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -160 0 0 {name=l48 sig_type=std_logic lab=bn}
N 1400 -180 1400 -160 {}
N 1360 -270 1340 -270 {}
C {lab_pin.sym} 1340 -270 0 0 {name=l49 sig_type=std_logic lab=coarse[2]}
N 1400 -270 1440 -270 {}
C {lab_pin.sym} 1440 -270 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1280 -330 0 0 {name=Rb2p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1280 -300 1400 -300 {}
N 1280 -360 1280 -380 {}
C {lab_pin.sym} 1280 -380 0 0 {name=l51 sig_type=std_logic lab=nb2}
C {sg13g2_pr/rppd.sym} 1280 -210 0 0 {name=Rb2n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1280 -240 1400 -240 {}
N 1280 -180 1280 -160 {}
C {lab_pin.sym} 1280 -160 0 0 {name=l52 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1400 -300 0 1 {name=l53 sig_type=std_logic lab=sb2p}
C {lab_pin.sym} 1400 -240 0 1 {name=l54 sig_type=std_logic lab=sb2n}
T {c3 position, half of the bit} 1420 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 40 0 0 {name=l55 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 1400 70 0 0 {name=Ce2p
model=cap_cmim
w=4.88e-6
l=4.88e-6
m=1
spiceprefix=X}
N 1400 40 1400 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 130 0 0 {name=Me2
l=0.13u
w=12.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 190 2 0 {name=Ce2n
model=cap_cmim
w=4.88e-6
l=4.88e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 240 0 0 {name=l56 sig_type=std_logic lab=en}
N 1400 220 1400 240 {}
N 1360 130 1340 130 {}
C {lab_pin.sym} 1340 130 0 0 {name=l57 sig_type=std_logic lab=coarse[2]}
N 1400 130 1440 130 {}
C {lab_pin.sym} 1440 130 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1280 70 0 0 {name=Re2p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1280 100 1400 100 {}
N 1280 40 1280 20 {}
C {lab_pin.sym} 1280 20 0 0 {name=l59 sig_type=std_logic lab=nb2}
C {sg13g2_pr/rppd.sym} 1280 190 0 0 {name=Re2n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1280 160 1400 160 {}
N 1280 220 1280 240 {}
C {lab_pin.sym} 1280 240 0 0 {name=l60 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1400 100 0 1 {name=l61 sig_type=std_logic lab=se2p}
C {lab_pin.sym} 1400 160 0 1 {name=l62 sig_type=std_logic lab=se2n}
T {c2 position, half of the bit} 1420 10 0 0 0.2 0.2 {}
T {4.88e-6 um units for binary weight 4} 1460 -270 0 0 0.2 0.2 {}
T {switch 12.8u, branch q 10.0 on and 19.7 off at 12.8 ghz (ac, typical)} 1460 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 360 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1400 390 0 0 {name=Rt2
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1400 360 1400 360 {}
N 1400 420 1400 440 {}
C {sg13g2_pr/rppd.sym} 1400 470 0 0 {name=Rl2
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1400 440 1400 440 {}
N 1400 500 1400 520 {}
C {lab_pin.sym} 1400 520 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 440 0 1 {name=l65 sig_type=std_logic lab=nb2}
T {half vdd while the bit is low, 8 ua} 1420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 470 0 0 {name=Mk2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1400 440 1600 440 {}
N 1560 470 1520 470 {}
C {lab_pin.sym} 1520 470 0 0 {name=l66 sig_type=std_logic lab=coarse[2]}
N 1600 500 1600 540 {}
C {lab_pin.sym} 1600 540 0 0 {name=l67 sig_type=std_logic lab=vlow}
N 1600 470 1640 470 {}
C {lab_pin.sym} 1640 470 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pulls the switch nodes to vlow while the bit is high} 1620 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 470 0 0 {name=Cd2
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
N 1600 440 1740 440 {}
N 1740 500 1740 520 {}
C {lab_pin.sym} 1740 520 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -360 0 0 {name=l70 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 2000 -330 0 0 {name=Cb3p
model=cap_cmim
w=6.89e-6
l=6.89e-6
m=1
spiceprefix=X}
N 2000 -360 2000 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -270 0 0 {name=Mb3
l=0.13u
w=25.6u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -210 2 0 {name=Cb3n
model=cap_cmim
w=6.89e-6
l=6.89e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 -160 0 0 {name=l71 sig_type=std_logic lab=bn}
N 2000 -180 2000 -160 {}
N 1960 -270 1940 -270 {}
C {lab_pin.sym} 1940 -270 0 0 {name=l72 sig_type=std_logic lab=coarse[3]}
N 2000 -270 2040 -270 {}
C {lab_pin.sym} 2040 -270 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1880 -330 0 0 {name=Rb3p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1880 -300 2000 -300 {}
N 1880 -360 1880 -380 {}
C {lab_pin.sym} 1880 -380 0 0 {name=l74 sig_type=std_logic lab=nb3}
C {sg13g2_pr/rppd.sym} 1880 -210 0 0 {name=Rb3n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1880 -240 2000 -240 {}
N 1880 -180 1880 -160 {}
C {lab_pin.sym} 1880 -160 0 0 {name=l75 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2000 -300 0 1 {name=l76 sig_type=std_logic lab=sb3p}
C {lab_pin.sym} 2000 -240 0 1 {name=l77 sig_type=std_logic lab=sb3n}
T {c3 position, half of the bit} 2020 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 40 0 0 {name=l78 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 2000 70 0 0 {name=Ce3p
model=cap_cmim
w=6.89e-6
l=6.89e-6
m=1
spiceprefix=X}
N 2000 40 2000 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 130 0 0 {name=Me3
l=0.13u
w=25.6u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 190 2 0 {name=Ce3n
model=cap_cmim
w=6.89e-6
l=6.89e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 240 0 0 {name=l79 sig_type=std_logic lab=en}
N 2000 220 2000 240 {}
N 1960 130 1940 130 {}
C {lab_pin.sym} 1940 130 0 0 {name=l80 sig_type=std_logic lab=coarse[3]}
N 2000 130 2040 130 {}
C {lab_pin.sym} 2040 130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1880 70 0 0 {name=Re3p
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1880 100 2000 100 {}
N 1880 40 1880 20 {}
C {lab_pin.sym} 1880 20 0 0 {name=l82 sig_type=std_logic lab=nb3}
C {sg13g2_pr/rppd.sym} 1880 190 0 0 {name=Re3n
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1880 160 2000 160 {}
N 1880 220 1880 240 {}
C {lab_pin.sym} 1880 240 0 0 {name=l83 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2000 100 0 1 {name=l84 sig_type=std_logic lab=se3p}
C {lab_pin.sym} 2000 160 0 1 {name=l85 sig_type=std_logic lab=se3n}
T {c2 position, half of the bit} 2020 10 0 0 0.2 0.2 {}
T {6.89e-6 um units for binary weight 8} 2060 -270 0 0 0.2 0.2 {}
T {switch 25.6u, branch q 9.9 on and 32.1 off at 12.8 ghz (ac, typical)} 2060 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 360 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 390 0 0 {name=Rt3
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2000 360 2000 360 {}
N 2000 420 2000 440 {}
C {sg13g2_pr/rppd.sym} 2000 470 0 0 {name=Rl3
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2000 440 2000 440 {}
N 2000 500 2000 520 {}
C {lab_pin.sym} 2000 520 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 440 0 1 {name=l88 sig_type=std_logic lab=nb3}
T {half vdd while the bit is low, 8 ua} 2020 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 470 0 0 {name=Mk3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2000 440 2200 440 {}
N 2160 470 2120 470 {}
C {lab_pin.sym} 2120 470 0 0 {name=l89 sig_type=std_logic lab=coarse[3]}
N 2200 500 2200 540 {}
C {lab_pin.sym} 2200 540 0 0 {name=l90 sig_type=std_logic lab=vlow}
N 2200 470 2240 470 {}
C {lab_pin.sym} 2240 470 0 1 {name=l91 sig_type=std_logic lab=vss}
T {pulls the switch nodes to vlow while the bit is high} 2220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 470 0 0 {name=Cd3
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X}
N 2200 440 2340 440 {}
N 2340 500 2340 520 {}
C {lab_pin.sym} 2340 520 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 360 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2700 390 0 0 {name=Rv1
w=1e-6
l=53.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2700 360 2700 360 {}
N 2700 420 2700 440 {}
C {sg13g2_pr/rppd.sym} 2700 470 0 0 {name=Rv2
w=1e-6
l=7.47e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2700 440 2700 440 {}
N 2700 500 2700 520 {}
C {lab_pin.sym} 2700 520 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2840 470 0 0 {name=Cv
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X}
N 2700 440 2840 440 {}
N 2840 500 2840 520 {}
C {lab_pin.sym} 2840 520 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 440 0 1 {name=l96 sig_type=std_logic lab=vlow}
T {vlow about 0.15 v, keeps on switches out of the substrate diode} 2720 380 0 0 0.2 0.2 {}
