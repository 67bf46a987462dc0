v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptat mirror diode, long for matching} 140 50 0 0 0.2 0.2 {}
T {ptat mirror, matches mp1} 400 50 0 0 0.2 0.2 {}
T {cascode bias, vgs above vbe} 660 50 0 0 0.2 0.2 {}
T {unit emitter of the delta vbe pair} 920 50 0 0 0.2 0.2 {}
T {cascode keeps qb vce near vbe} 1180 50 0 0 0.2 0.2 {}
T {eight emitters, vt ln8 across rp} 1440 50 0 0 0.2 0.2 {}
T {sets 20 ua ptat core current} 1700 50 0 0 0.2 0.2 {}
T {mirror gate decoupling} 1960 50 0 0 0.2 0.2 {}
T {ten units give 200 ua} 1440 350 0 0 0.2 0.2 {}
T {cascode, ten units match mn1 density} 1700 350 0 0 0.2 0.2 {}
T {replica of one tail unit} 1960 350 0 0 0.2 0.2 {}
T {500 ohm, same as every tail} 140 650 0 0 0.2 0.2 {}
T {follower drives 40 tail bases} 400 650 0 0 0.2 0.2 {}
T {follower pull-down, about 160 ua, keeps the vb_tail pole well above the replica loop crossover} 660 650 0 0 0.2 0.2 {}
T {dominant pole of replica loop, 0.6 pf so that x slews up within a few ns of power-up} 920 650 0 0 0.2 0.2 {}
T {filters follower noise off tails, small beside the stiffer follower} 1180 650 0 0 0.2 0.2 {}
T {beta multiplier mirror diode} 1440 650 0 0 0.2 0.2 {}
T {matches mp4} 1700 650 0 0 0.2 0.2 {}
T {replica of the pump unit} 1960 650 0 0 0.2 0.2 {}
T {k = 4 for gm = 1/rg} 140 950 0 0 0.2 0.2 {}
T {sets gm of the pump unit} 400 950 0 0 0.2 0.2 {}
T {pump bias decoupling} 660 950 0 0 0.2 0.2 {}
T {half of 80 kohm, 15 ua} 1700 950 0 0 0.2 0.2 {}
T {matches rh1} 1960 950 0 0 0.2 0.2 {}
T {v_half decoupling} 140 1250 0 0 0.2 0.2 {}
T {1 kohm thevenin for 50 pf preset} 400 1250 0 0 0.2 0.2 {}
T {matches rs1} 660 1250 0 0 0.2 0.2 {}
T {holds v_preset at switch closure} 920 1250 0 0 0.2 0.2 {}
T {v_amp decoupling, small so that the amplitude reference follows the ptat core at power-up} 1700 1250 0 0 0.2 0.2 {}
T {vb_tail wire, 500 um estimated} 1960 1250 0 0 0.2 0.2 {}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=vb_tail}
C {iopin.sym} 0 -480 0 0 {name=p2 lab=vb_pump}
C {iopin.sym} 0 -440 0 0 {name=p3 lab=v_half}
C {iopin.sym} 0 -400 0 0 {name=p4 lab=v_preset}
C {iopin.sym} 0 -360 0 0 {name=p5 lab=v_amp}
C {iopin.sym} 0 -320 0 0 {name=p6 lab=vcc}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1000 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MN2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=RP
w=1e-6
l=11.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 -30 0 0 {name=l25 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1760 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=CP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2020 30 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MP3[9:0]
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1480 300 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 330 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 300 0 1 {name=l52 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 300 0 0 {name=MN3[9:0]
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 270 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1740 300 0 0 {name=l54 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1780 330 0 1 {name=l55 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1780 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2040 270 0 1 {name=l57 sig_type=std_logic lab=cq}
C {lab_pin.sym} 2000 300 0 0 {name=l58 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 2040 330 0 1 {name=l59 sig_type=std_logic lab=eq}
C {lab_pin.sym} 2040 300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RE
w=2e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 570 0 0 {name=l61 sig_type=std_logic lab=eq}
C {lab_pin.sym} 200 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MF
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 570 0 1 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 600 0 0 {name=l64 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 630 0 1 {name=l65 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 480 600 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RF
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 570 0 0 {name=l67 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 720 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=CC
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 600 0 0 {name=CT
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l71 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1240 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l74 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1520 630 0 1 {name=l75 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1520 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MP5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 600 0 0 {name=l78 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1780 630 0 1 {name=l79 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 1780 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=MN4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 570 0 1 {name=l81 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 2000 600 0 0 {name=l82 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 2040 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MN5[3:0]
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 1 {name=l85 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 180 900 0 0 {name=l86 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 220 930 0 1 {name=l87 sig_type=std_logic lab=sr}
C {lab_pin.sym} 220 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 460 900 0 0 {name=RG
w=0.5e-6
l=25.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 870 0 0 {name=l89 sig_type=std_logic lab=sr}
C {lab_pin.sym} 460 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=CG
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l91 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 720 930 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 900 0 0 {name=RH1
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 870 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 930 0 0 {name=l106 sig_type=std_logic lab=v_half}
C {sg13g2_pr/rppd.sym} 2020 900 0 0 {name=RH2
w=0.5e-6
l=76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 870 0 0 {name=l107 sig_type=std_logic lab=v_half}
C {lab_pin.sym} 2020 930 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CH
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l109 sig_type=std_logic lab=v_half}
C {lab_pin.sym} 200 1230 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 460 1200 0 0 {name=RS1
w=2e-6
l=15.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 1170 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1230 0 0 {name=l112 sig_type=std_logic lab=v_preset}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RS2
w=2e-6
l=15.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 1170 0 0 {name=l113 sig_type=std_logic lab=v_preset}
C {lab_pin.sym} 720 1230 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 1200 0 0 {name=CS
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l115 sig_type=std_logic lab=v_preset}
C {lab_pin.sym} 980 1230 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 1200 0 0 {name=CA
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l121 sig_type=std_logic lab=v_amp}
C {lab_pin.sym} 1760 1230 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 1200 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l123 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 2020 1230 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=RL1
w=0.5e-6
l=300e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 270 0 0 {name=l125 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 330 0 0 {name=l126 sig_type=std_logic lab=vss}
T {1 mohm leak, about 1 ua through mp1 so the core cannot rest at zero} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 300 0 0 {name=RL2
w=0.5e-6
l=300e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 270 0 0 {name=l127 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 460 330 0 0 {name=l128 sig_type=std_logic lab=vss}
T {1 mohm leak, starts the constant-gm core} 490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1200 0 0 {name=MBG
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l129 sig_type=std_logic lab=v_amp}
C {lab_pin.sym} 1220 1200 0 0 {name=l130 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1260 1170 0 1 {name=l131 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 1200 0 1 {name=l132 sig_type=std_logic lab=vcc}
T {ptat copy, matches mp1} 1270 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RBG
w=0.5e-6
l=17e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l133 sig_type=std_logic lab=v_amp}
C {lab_pin.sym} 1500 1230 0 0 {name=l134 sig_type=std_logic lab=vq}
T {8.8 kohm, ptat part, v_amp falls 0.5 mv/k} 1530 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 300 0 0 {name=QBG
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 270 0 1 {name=l135 sig_type=std_logic lab=vq}
C {lab_pin.sym} 700 300 0 0 {name=l136 sig_type=std_logic lab=vq}
C {lab_pin.sym} 740 330 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l138 sig_type=std_logic lab=vss}
T {vbe part of v_amp} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=MSU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 1500 0 0 {name=l140 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 1530 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l142 sig_type=std_logic lab=vss}
T {start-up pull on pg; weak, a wider one overshoots the ptat current} 230 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1500 0 0 {name=MSD
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1470 0 1 {name=l143 sig_type=std_logic lab=st}
C {lab_pin.sym} 440 1500 0 0 {name=l144 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 480 1530 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1500 0 1 {name=l146 sig_type=std_logic lab=vss}
T {turns the start-up off once the core carries current} 490 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 1500 0 0 {name=RST
w=0.5e-6
l=15.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 1470 0 0 {name=l147 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 1530 0 0 {name=l148 sig_type=std_logic lab=st}
T {50 kohm, st rises within 1 ns of the supply} 750 1440 0 0 0.2 0.2 {}
