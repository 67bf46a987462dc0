v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -680 0 0 {name=p3 lab=bp}
C {iopin.sym} -200 -640 0 0 {name=p4 lab=bn}
C {opin.sym} -200 -600 0 0 {name=p5 lab=ep}
C {opin.sym} -200 -560 0 0 {name=p6 lab=en}
C {iopin.sym} -200 -520 0 0 {name=p7 lab=ct}
C {ipin.sym} -200 -480 0 0 {name=p8 lab=v_amp}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=vb_tail}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ep}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nx 10 keeps rb and re low} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {nx 10 keeps rb and re low} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1
model=cap_cmim
w=23.09e-6
l=23.09e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=ep}
T {c1 near 3 c2, sets tank tap} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2
model=cap_cmim
w=23.09e-6
l=23.09e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=bn}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=en}
T {c1 near 3 c2, sets tank tap} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {small, the replica coupling takes the rest} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {small, the replica coupling takes the rest} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5
model=cap_cmim
w=8.37e-6
l=8.37e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1800 30 0 0 {name=l18 sig_type=std_logic lab=bn}
T {fixed c3 for 12.8 ghz at coarse 8} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C6
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {emitter wire, 20 um metal estimated} 2130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C7
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {emitter wire, 20 um metal estimated} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=C8
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l23 sig_type=std_logic lab=bp}
C {lab_pin.sym} 300 290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {base wire to coil, 15 um metal estimated} 330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C9
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 290 0 0 {name=l26 sig_type=std_logic lab=vss}
T {base wire to coil, 15 um metal estimated} 630 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q3[1:0]
model=npn13G2
spiceprefix=X
Nx=8}
C {lab_pin.sym} 920 230 0 1 {name=l27 sig_type=std_logic lab=ep}
C {lab_pin.sym} 880 260 0 0 {name=l28 sig_type=std_logic lab=tb}
C {lab_pin.sym} 920 290 0 1 {name=l29 sig_type=std_logic lab=tep[1:0]}
C {lab_pin.sym} 920 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {two nx=8 halves, 16 times the reference at most} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q4[1:0]
model=npn13G2
spiceprefix=X
Nx=8}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 260 0 0 {name=l32 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 290 0 1 {name=l33 sig_type=std_logic lab=ten[1:0]}
C {lab_pin.sym} 1220 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {two nx=8 halves, 16 times the reference at most} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R1[1:0]
w=3e-6
l=0.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l35 sig_type=std_logic lab=tep[1:0]}
C {lab_pin.sym} 1500 290 0 0 {name=l36 sig_type=std_logic lab=vss}
T {degeneration, 1/8 of r4 per half} 1530 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=R2[1:0]
w=3e-6
l=0.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l37 sig_type=std_logic lab=ten[1:0]}
C {lab_pin.sym} 1800 290 0 0 {name=l38 sig_type=std_logic lab=vss}
T {degeneration, 1/8 of r4 per half} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 260 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2120 230 0 1 {name=l39 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2080 260 0 0 {name=l40 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 2120 290 0 1 {name=l41 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2120 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {copies the 200 ua bias branch} 2130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3
w=0.5e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 490 0 0 {name=l43 sig_type=std_logic lab=ta}
C {lab_pin.sym} 0 550 0 0 {name=l44 sig_type=std_logic lab=vss}
T {500 ohm as in the bias branch} 30 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=M1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l45 sig_type=std_logic lab=tm}
C {lab_pin.sym} 280 520 0 0 {name=l46 sig_type=std_logic lab=tm}
C {lab_pin.sym} 320 490 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 520 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {mirror, 0.4 v overdrive at 200 ua} 330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=M2
l=1u
w=48u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l49 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 520 0 0 {name=l50 sig_type=std_logic lab=tm}
C {lab_pin.sym} 620 490 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 520 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {2.4 times m1, least current for a start-up gain of 2 at slow} 630 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 490 0 1 {name=l53 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 520 0 0 {name=l54 sig_type=std_logic lab=tb}
C {lab_pin.sym} 920 550 0 1 {name=l55 sig_type=std_logic lab=td}
C {lab_pin.sym} 920 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {tail reference diode} 930 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R4
w=0.5e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l57 sig_type=std_logic lab=td}
C {lab_pin.sym} 1200 550 0 0 {name=l58 sig_type=std_logic lab=vss}
T {500 ohm as in the bias branch} 1230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=C10
model=cap_cmim
w=11.6e-6
l=11.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l59 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1500 550 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.2 pf, tail pole above 1 ghz, out of the loop} 1530 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=C11
model=cap_cmim
w=4.47e-6
l=4.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l61 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1800 550 0 0 {name=l62 sig_type=std_logic lab=dp}
T {30 ff, about three times the detector input} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=C12
model=cap_cmim
w=4.47e-6
l=4.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 550 0 0 {name=l64 sig_type=std_logic lab=dn}
T {30 ff, about three times the detector input} 2130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R5
w=0.5e-6
l=4.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 750 0 0 {name=l65 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 810 0 0 {name=l66 sig_type=std_logic lab=db}
T {15 kohm, the bias follows an emitter dc step within 1 ns} 30 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=R6
w=0.5e-6
l=4.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 750 0 0 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 810 0 0 {name=l68 sig_type=std_logic lab=db}
T {15 kohm, the bias follows an emitter dc step within 1 ns} 330 720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 750 0 1 {name=l69 sig_type=std_logic lab=dcol}
C {lab_pin.sym} 580 780 0 0 {name=l70 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 810 0 1 {name=l71 sig_type=std_logic lab=pk}
C {lab_pin.sym} 620 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {peak rectifier, collector off vcc} 630 720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 780 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 750 0 1 {name=l73 sig_type=std_logic lab=dcol}
C {lab_pin.sym} 880 780 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 810 0 1 {name=l75 sig_type=std_logic lab=pk}
C {lab_pin.sym} 920 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {peak rectifier, collector off vcc} 930 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 780 0 0 {name=R7
w=0.5e-6
l=6.25e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 750 0 0 {name=l79 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1500 810 0 0 {name=l80 sig_type=std_logic lab=vss}
T {20 kohm bleed} 1530 720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 780 0 0 {name=Q9[1:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1820 750 0 1 {name=l81 sig_type=std_logic lab=dcol}
C {lab_pin.sym} 1780 780 0 0 {name=l82 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1820 810 0 1 {name=l83 sig_type=std_logic lab=pkr}
C {lab_pin.sym} 1820 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {replica of q7 and q8 at no swing} 1830 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=R8
w=0.5e-6
l=6.25e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l87 sig_type=std_logic lab=pkr}
C {lab_pin.sym} 0 1070 0 0 {name=l88 sig_type=std_logic lab=vss}
T {same bleed as r7} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1040 0 0 {name=R9
w=0.5e-6
l=19.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l89 sig_type=std_logic lab=v_amp}
C {lab_pin.sym} 300 1070 0 0 {name=l90 sig_type=std_logic lab=db}
T {62 kohm, with r10 sets the target} 330 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1040 0 0 {name=R10
w=0.5e-6
l=29.9e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l91 sig_type=std_logic lab=db}
C {lab_pin.sym} 600 1070 0 0 {name=l92 sig_type=std_logic lab=vss}
T {97 kohm, 38 kohm thevenin like drb} 630 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1040 0 0 {name=C15
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l93 sig_type=std_logic lab=db}
C {lab_pin.sym} 900 1070 0 0 {name=l94 sig_type=std_logic lab=vss}
T {small, so db recovers within a few ns} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=R11
w=0.5e-6
l=17.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 1070 0 0 {name=l96 sig_type=std_logic lab=dcol}
T {9 kohm, detector collectors near 0.55 vcc} 1230 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=R12
w=0.5e-6
l=28.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1010 0 0 {name=l97 sig_type=std_logic lab=dcol}
C {lab_pin.sym} 1500 1070 0 0 {name=l98 sig_type=std_logic lab=vss}
T {15 kohm, detector collectors near 0.55 vcc} 1530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=C16
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l99 sig_type=std_logic lab=dcol}
C {lab_pin.sym} 1800 1070 0 0 {name=l100 sig_type=std_logic lab=vss}
T {carries the rectifier pulses} 1830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1560 0 0 {name=M5
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l129 sig_type=std_logic lab=tb}
C {lab_pin.sym} 280 1560 0 0 {name=l130 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 1590 0 1 {name=l131 sig_type=std_logic lab=es2}
C {lab_pin.sym} 320 1560 0 1 {name=l132 sig_type=std_logic lab=vss}
T {trim, steals the tail reference; a mos gate draws no current from vc, which keeps the pair gain} 330 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R16
w=0.5e-6
l=0.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1530 0 0 {name=l133 sig_type=std_logic lab=es2}
C {lab_pin.sym} 600 1590 0 0 {name=l134 sig_type=std_logic lab=vss}
T {short, so that m5 can take the whole reference even while vb_tail overshoots} 630 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R17
w=1e-6
l=19.08e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1530 0 0 {name=l135 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 1590 0 0 {name=l136 sig_type=std_logic lab=ctf}
T {ct at 0.80 of vcc} 930 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=R18
w=1e-6
l=77.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l137 sig_type=std_logic lab=ctf}
C {lab_pin.sym} 1200 1590 0 0 {name=l138 sig_type=std_logic lab=vss}
T {divider near 100 ua, base current small} 1230 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1560 0 0 {name=C18
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 0 {name=l139 sig_type=std_logic lab=ctf}
C {lab_pin.sym} 1500 1590 0 0 {name=l140 sig_type=std_logic lab=vss}
T {centre tap decoupling, 0.5 pf, 2 ns with the divider} 1530 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=R19
w=1e-6
l=1.66e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1530 0 0 {name=l141 sig_type=std_logic lab=ctf}
C {lab_pin.sym} 1800 1590 0 0 {name=l142 sig_type=std_logic lab=ct}
T {500 ohm damps the 21 ghz common mode} 1830 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q13
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 1790 0 1 {name=l143 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1820 0 0 {name=l144 sig_type=std_logic lab=vfl}
C {lab_pin.sym} 20 1850 0 1 {name=l145 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 1820 0 1 {name=l146 sig_type=std_logic lab=vss}
T {holds vc at the trim threshold while the swing is low, so the loop starts without slewing} 30 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1820 0 0 {name=Q14
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 320 1790 0 1 {name=l147 sig_type=std_logic lab=vfl}
C {lab_pin.sym} 280 1820 0 0 {name=l148 sig_type=std_logic lab=vfl}
C {lab_pin.sym} 320 1850 0 1 {name=l149 sig_type=std_logic lab=vfm}
C {lab_pin.sym} 320 1820 0 1 {name=l150 sig_type=std_logic lab=vss}
T {two vbe, so the clamp sits one vbe up} 330 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1820 0 0 {name=Q15
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 1790 0 1 {name=l151 sig_type=std_logic lab=vfm}
C {lab_pin.sym} 580 1820 0 0 {name=l152 sig_type=std_logic lab=vfm}
C {lab_pin.sym} 620 1850 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1820 0 1 {name=l154 sig_type=std_logic lab=vss}
T {two vbe, so the clamp sits one vbe up} 630 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 1820 0 0 {name=R22
w=0.5e-6
l=94.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1790 0 0 {name=l155 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 1850 0 0 {name=l156 sig_type=std_logic lab=vfl}
T {about 300 kohm, 4 ua; m4 sinks less at no swing with the 9 kohm pair resistors, and the lower vfl keeps the clamp where it was} 930 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M6
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l158 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1270 0 1 {name=l159 sig_type=std_logic lab=pks}
C {lab_pin.sym} 20 1300 0 1 {name=l160 sig_type=std_logic lab=pks}
T {follower lifts pk so the pair stays saturated} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=R23
w=0.5e-6
l=3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l161 sig_type=std_logic lab=pkh}
C {lab_pin.sym} 300 1330 0 0 {name=l162 sig_type=std_logic lab=pks}
T {10 kohm, 0.2 v more shift} 330 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=R24
w=0.5e-6
l=15.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l163 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 1330 0 0 {name=l164 sig_type=std_logic lab=pkh}
T {50 kohm, 20 ua follower bias} 630 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=M7
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1300 0 0 {name=l166 sig_type=std_logic lab=pkr}
C {lab_pin.sym} 920 1270 0 1 {name=l167 sig_type=std_logic lab=pkrs}
C {lab_pin.sym} 920 1300 0 1 {name=l168 sig_type=std_logic lab=pkrs}
T {same follower on the replica} 930 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1300 0 0 {name=R25
w=0.5e-6
l=3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l169 sig_type=std_logic lab=pkrh}
C {lab_pin.sym} 1200 1330 0 0 {name=l170 sig_type=std_logic lab=pkrs}
T {matches r23} 1230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1300 0 0 {name=R26
w=0.5e-6
l=15.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l171 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 1330 0 0 {name=l172 sig_type=std_logic lab=pkrh}
T {matches r24} 1530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=M3
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l173 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 1300 0 0 {name=l174 sig_type=std_logic lab=pkh}
C {lab_pin.sym} 1820 1270 0 1 {name=l175 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 1300 0 1 {name=l176 sig_type=std_logic lab=vss}
T {error pair, 20 ua a side; wide for a low vgs and a high gm} 1830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=M4
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l177 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2080 1300 0 0 {name=l178 sig_type=std_logic lab=pkrh}
C {lab_pin.sym} 2120 1270 0 1 {name=l179 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2120 1300 0 1 {name=l180 sig_type=std_logic lab=vss}
T {error pair, 20 ua a side; wide for a low vgs and a high gm} 2130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2080 0 0 {name=R20
w=0.5e-6
l=2.78e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l181 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 2110 0 0 {name=l182 sig_type=std_logic lab=es}
T {9 kohm; at 3 kohm the loop ran a 290 mhz limit cycle at coarse 0, fast, 125 c} 30 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 2080 0 0 {name=R21
w=0.5e-6
l=2.78e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 2050 0 0 {name=l183 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 2110 0 0 {name=l184 sig_type=std_logic lab=es}
T {9 kohm; at 3 kohm the loop ran a 290 mhz limit cycle at coarse 0, fast, 125 c} 330 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2080 0 0 {name=R13
w=0.5e-6
l=2.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 2050 0 0 {name=l185 sig_type=std_logic lab=es}
C {lab_pin.sym} 600 2110 0 0 {name=l186 sig_type=std_logic lab=vss}
T {9 kohm, keeps 40 ua with the larger source resistors} 630 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2080 0 0 {name=M8
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 2110 0 1 {name=l187 sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 2080 0 0 {name=l188 sig_type=std_logic lab=d3}
C {lab_pin.sym} 920 2050 0 1 {name=l189 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 2080 0 1 {name=l190 sig_type=std_logic lab=vcc}
T {short mirror, its pole stays near 1 ghz} 930 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2080 0 0 {name=M9
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l191 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 2080 0 0 {name=l192 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 2050 0 1 {name=l193 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 2080 0 1 {name=l194 sig_type=std_logic lab=vcc}
T {mirror output drives vc} 1230 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2080 0 0 {name=C17
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 2050 0 0 {name=l195 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1500 2110 0 0 {name=l196 sig_type=std_logic lab=vss}
T {0.1 pf, dominant pole} 1530 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2080 0 0 {name=C13
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 2050 0 0 {name=l197 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1800 2110 0 0 {name=l198 sig_type=std_logic lab=vss}
T {12 ff hold, with the m6 gate about 0.6 ns with r7} 1830 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=C14
model=cap_cmim
w=2.8e-6
l=2.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l199 sig_type=std_logic lab=pkr}
C {lab_pin.sym} 2100 2110 0 0 {name=l200 sig_type=std_logic lab=vss}
T {same hold as c13} 2130 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C19
model=cap_cmim
w=4.47e-6
l=4.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l301 sig_type=std_logic lab=ep}
C {lab_pin.sym} 0 2630 0 0 {name=l302 sig_type=std_logic lab=dr}
T {replica sees the emitter common mode as the detector does} 30 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=C20
model=cap_cmim
w=4.47e-6
l=4.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l303 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 2630 0 0 {name=l304 sig_type=std_logic lab=dr}
T {the differential swing cancels on dr} 330 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2600 0 0 {name=R27
w=0.5e-6
l=2.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 2570 0 0 {name=l305 sig_type=std_logic lab=dr}
C {lab_pin.sym} 600 2630 0 0 {name=l306 sig_type=std_logic lab=drb}
T {half of r5, as dr joins both sides} 630 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2600 0 0 {name=R29
w=0.5e-6
l=11.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 2570 0 0 {name=l307 sig_type=std_logic lab=v_amp}
C {lab_pin.sym} 900 2630 0 0 {name=l308 sig_type=std_logic lab=drb}
T {38 kohm, same thevenin as db} 930 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=C21
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l309 sig_type=std_logic lab=drb}
C {lab_pin.sym} 1200 2630 0 0 {name=l310 sig_type=std_logic lab=vss}
T {same as c15} 1230 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 2600 0 0 {name=R31
w=0.5e-6
l=3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l311 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1500 2630 0 0 {name=l312 sig_type=std_logic lab=vz}
T {10 kohm, zero near 160 mhz with c17; damps the loop and lets vc jump at start-up} 1530 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 2600 0 0 {name=R32
w=0.5e-6
l=31e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l313 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1800 2630 0 0 {name=l314 sig_type=std_logic lab=vss}
T {100 kohm, hg rises to vcc once m10 carries its 20 ua} 1830 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=M10
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l315 sig_type=std_logic lab=hg}
C {lab_pin.sym} -20 2900 0 0 {name=l316 sig_type=std_logic lab=tm}
C {lab_pin.sym} 20 2870 0 1 {name=l317 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2900 0 1 {name=l318 sig_type=std_logic lab=vcc}
T {a tenth of m1: hg stays low until the tail reference flows} 30 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2900 0 0 {name=M11
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 2930 0 1 {name=l319 sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 2900 0 0 {name=l320 sig_type=std_logic lab=hg}
C {lab_pin.sym} 320 2870 0 1 {name=l321 sig_type=std_logic lab=vh}
C {lab_pin.sym} 320 2900 0 1 {name=l322 sig_type=std_logic lab=vh}
T {start-up hold: vc on vh, trim fully on, until the tail reference flows} 330 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 2900 0 0 {name=Q16
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 620 2870 0 1 {name=l323 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 2900 0 0 {name=l324 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 2930 0 1 {name=l325 sig_type=std_logic lab=vh}
C {lab_pin.sym} 620 2900 0 1 {name=l326 sig_type=std_logic lab=vss}
T {diode, vh one vbe below vcc: above full trim at every corner} 630 2840 0 0 0.2 0.2 {}
