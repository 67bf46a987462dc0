v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=ep}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -680 0 0 {name=p3 lab=vtune}
C {iopin.sym} -200 -640 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -600 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rl0
w=0.5e-6
l=4.59e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=t1}
T {ladder step 0.05 v} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rl1
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=t2}
T {ladder step 0.15 v} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rl2
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=t3}
T {ladder step 0.15 v} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rl3
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=t4}
T {ladder step 0.15 v} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rl4
w=0.5e-6
l=67.84e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {ladder step 0.70 v} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Ct1
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tap decoupling, keeps ladder quiet} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Ct2
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {tap decoupling, keeps ladder quiet} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=Ct3
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tap decoupling, keeps ladder quiet} 2130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Ct4
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tap decoupling, keeps ladder quiet} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=Cp0
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l19 sig_type=std_logic lab=ep}
C {lab_pin.sym} 300 290 0 0 {name=l20 sig_type=std_logic lab=gp0}
T {coupling, sets kvco share} 330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=Mp0
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 580 260 0 0 {name=l22 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 620 290 0 0 {name=l23 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 620 260 0 0 {name=l24 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.70 v, plain model since the rf form stops the first step at the fast corner} 630 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=Rp0
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 230 0 0 {name=l25 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 900 290 0 0 {name=l26 sig_type=std_logic lab=t1}
T {bias pole above 80 mhz} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=Cn0
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 1200 290 0 0 {name=l28 sig_type=std_logic lab=gn0}
T {coupling, sets kvco share} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=Mn0
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l29 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1480 260 0 0 {name=l30 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1520 290 0 0 {name=l31 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1520 260 0 0 {name=l32 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.70 v} 1530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=Rn0
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l33 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1800 290 0 0 {name=l34 sig_type=std_logic lab=t1}
T {bias pole above 80 mhz} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=Cp1
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l35 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2100 290 0 0 {name=l36 sig_type=std_logic lab=gp1}
T {coupling, sets kvco share} 2130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mp1
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l37 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 20 550 0 0 {name=l39 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 520 0 0 {name=l40 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.55 v} 30 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=Rp1
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 490 0 0 {name=l41 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 300 550 0 0 {name=l42 sig_type=std_logic lab=t2}
T {bias pole above 80 mhz} 330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=Cn1
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 600 550 0 0 {name=l44 sig_type=std_logic lab=gn1}
T {coupling, sets kvco share} 630 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=Mn1
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l45 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 880 520 0 0 {name=l46 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 920 550 0 0 {name=l47 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 520 0 0 {name=l48 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.55 v} 930 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=Rn1
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l49 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1200 550 0 0 {name=l50 sig_type=std_logic lab=t2}
T {bias pole above 80 mhz} 1230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=Cp2
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l51 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1500 550 0 0 {name=l52 sig_type=std_logic lab=gp2}
T {coupling, sets kvco share} 1530 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=Mp2
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l53 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1780 520 0 0 {name=l54 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1820 550 0 0 {name=l55 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1820 520 0 0 {name=l56 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.40 v} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=Rp2
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l57 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2100 550 0 0 {name=l58 sig_type=std_logic lab=t3}
T {bias pole above 80 mhz} 2130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=Cn2
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 810 0 0 {name=l60 sig_type=std_logic lab=gn2}
T {coupling, sets kvco share} 30 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=Mn2
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l61 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 280 780 0 0 {name=l62 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 320 810 0 0 {name=l63 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 320 780 0 0 {name=l64 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.40 v} 330 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=Rn2
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 750 0 0 {name=l65 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 600 810 0 0 {name=l66 sig_type=std_logic lab=t3}
T {bias pole above 80 mhz} 630 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=Cp3
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l67 sig_type=std_logic lab=ep}
C {lab_pin.sym} 900 810 0 0 {name=l68 sig_type=std_logic lab=gp3}
T {coupling, sets kvco share} 930 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=Mp3
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l69 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1180 780 0 0 {name=l70 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1220 810 0 0 {name=l71 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1220 780 0 0 {name=l72 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.25 v} 1230 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=Rp3
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 750 0 0 {name=l73 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1500 810 0 0 {name=l74 sig_type=std_logic lab=t4}
T {bias pole above 80 mhz} 1530 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=Cn3
model=cap_cmim
w=3.65e-6
l=3.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l75 sig_type=std_logic lab=en}
C {lab_pin.sym} 1800 810 0 0 {name=l76 sig_type=std_logic lab=gn3}
T {coupling, sets kvco share} 1830 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Mn3
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l77 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2080 780 0 0 {name=l78 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 2120 810 0 0 {name=l79 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2120 780 0 0 {name=l80 sig_type=std_logic lab=vtune}
T {slice centred near vtune 0.25 v} 2130 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rn3
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l81 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 0 1070 0 0 {name=l82 sig_type=std_logic lab=t4}
T {bias pole above 80 mhz} 30 980 0 0 0.2 0.2 {}
