v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input stage, about 10 ff on ref} 140 50 0 0 0.2 0.2 {}
T {input stage, about 10 ff on ref} 400 50 0 0 0.2 0.2 {}
T {sharpens the sampling edge} 660 50 0 0 0.2 0.2 {}
T {sharpens the sampling edge} 920 50 0 0 0.2 0.2 {}
T {drives 20 ff sampler gate} 1180 50 0 0 0.2 0.2 {}
T {drives 20 ff sampler gate} 1440 50 0 0 0.2 0.2 {}
T {pass gate matches one stage} 1700 50 0 0 0.2 0.2 {}
T {pass gate matches one stage} 1960 50 0 0 0.2 0.2 {}
T {drives 20 ff dummy sampler gate} 140 350 0 0 0.2 0.2 {}
T {drives 20 ff dummy sampler gate} 400 350 0 0 0.2 0.2 {}
T {cross-couple pulls edges together} 660 350 0 0 0.2 0.2 {}
T {cross-couple pulls edges together} 920 350 0 0 0.2 0.2 {}
T {cross-couple pulls edges together} 1180 350 0 0 0.2 0.2 {}
T {cross-couple pulls edges together} 1440 350 0 0 0.2 0.2 {}
T {trk wire, 20 um estimated} 1700 350 0 0 0.2 0.2 {}
T {trkb wire, 20 um estimated} 1960 350 0 0 0.2 0.2 {}
T {chain unit, l sets stage delay} 140 650 0 0 0.2 0.2 {}
T {chain unit, l sets stage delay} 400 650 0 0 0.2 0.2 {}
T {chain input, edge polarity} 660 650 0 0 0.2 0.2 {}
T {chain input, edge polarity} 920 650 0 0 0.2 0.2 {}
T {pulse from two chain taps} 1180 650 0 0 0.2 0.2 {}
T {pulse from two chain taps} 1440 650 0 0 0.2 0.2 {}
T {series pair, double width} 1700 650 0 0 0.2 0.2 {}
T {series pair, double width} 1960 650 0 0 0.2 0.2 {}
T {wide nmos, falls before trk rises} 140 950 0 0 0.2 0.2 {}
T {wide nmos, falls before trk rises} 400 950 0 0 0.2 0.2 {}
T {series pair, double width} 660 950 0 0 0.2 0.2 {}
T {series pair, double width} 920 950 0 0 0.2 0.2 {}
T {pulse wire, 20 um estimated} 1180 950 0 0 0.2 0.2 {}
T {clock buffer off the edge path} 1440 950 0 0 0.2 0.2 {}
T {clock buffer off the edge path} 1700 950 0 0 0.2 0.2 {}
T {kit flip-flop, reset unused} 1960 950 0 0 0.2 0.2 {}
T {kit flip-flop, reset unused} 140 1250 0 0 0.2 0.2 {}
T {small, light load on pulse} 400 1250 0 0 0.2 0.2 {}
T {small, light load on pulse} 660 1250 0 0 0.2 0.2 {}
T {recharges det on each pulse} 920 1250 0 0 0.2 0.2 {}
T {100 kohm discharge, passive for corners} 1180 1250 0 0 0.2 0.2 {}
T {with rd, drop in about 45 ns} 1440 1250 0 0 0.2 0.2 {}
T {slow input, long l limits crowbar} 1700 1250 0 0 0.2 0.2 {}
T {slow input, long l limits crowbar} 1960 1250 0 0 0.2 0.2 {}
T {output buffer} 140 1550 0 0 0.2 0.2 {}
T {output buffer} 400 1550 0 0 0.2 0.2 {}
C {ipin.sym} 0 -560 0 0 {name=p1 lab=ref}
C {opin.sym} 0 -520 0 0 {name=p2 lab=trk}
C {opin.sym} 0 -480 0 0 {name=p3 lab=trkb}
C {opin.sym} 0 -440 0 0 {name=p4 lab=pulse}
C {opin.sym} 0 -400 0 0 {name=p5 lab=strobe}
C {opin.sym} 0 -360 0 0 {name=p6 lab=clk_logic}
C {opin.sym} 0 -320 0 0 {name=p7 lab=ref_ok}
C {iopin.sym} 0 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=refb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MP0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=refb}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=edge}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MP1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1000 30 0 1 {name=l15 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MNT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPT
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MNG
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 30 0 1 {name=l27 sig_type=std_logic lab=refb_d}
C {lab_pin.sym} 1780 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=MPG
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 sig_type=std_logic lab=refb}
C {lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 30 0 1 {name=l31 sig_type=std_logic lab=refb_d}
C {lab_pin.sym} 2040 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l33 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 180 300 0 0 {name=l34 sig_type=std_logic lab=refb_d}
C {lab_pin.sym} 220 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MPB
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l38 sig_type=std_logic lab=refb_d}
C {lab_pin.sym} 480 330 0 1 {name=l39 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 480 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MNK1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 1 {name=l41 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 700 300 0 0 {name=l42 sig_type=std_logic lab=trk}
C {lab_pin.sym} 740 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=MPK1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 300 0 0 {name=l46 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1000 330 0 1 {name=l47 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1000 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=MNK2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 270 0 1 {name=l49 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 300 0 0 {name=l50 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1260 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPK2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1520 330 0 1 {name=l55 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1520 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1760 300 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1760 270 0 0 {name=l57 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1760 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 300 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l59 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2020 330 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MND[12:1]
l=0.14u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l61 sig_type=std_logic lab=d[12:1]}
C {lab_pin.sym} 180 600 0 0 {name=l62 sig_type=std_logic lab=d[11:0]}
C {lab_pin.sym} 220 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MPD[12:1]
l=0.14u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l66 sig_type=std_logic lab=d[11:0]}
C {lab_pin.sym} 480 630 0 1 {name=l67 sig_type=std_logic lab=d[12:1]}
C {lab_pin.sym} 480 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l69 sig_type=std_logic lab=d[0]}
C {lab_pin.sym} 700 600 0 0 {name=l70 sig_type=std_logic lab=refb}
C {lab_pin.sym} 740 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 600 0 0 {name=l74 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1000 630 0 1 {name=l75 sig_type=std_logic lab=d[0]}
C {lab_pin.sym} 1000 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MNPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 570 0 1 {name=l77 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1220 600 0 0 {name=l78 sig_type=std_logic lab=d[1]}
C {lab_pin.sym} 1260 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 1 {name=l81 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1480 600 0 0 {name=l82 sig_type=std_logic lab=d[8]}
C {lab_pin.sym} 1520 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MPPA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 600 0 0 {name=l86 sig_type=std_logic lab=d[1]}
C {lab_pin.sym} 1780 630 0 1 {name=l87 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 1780 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 600 0 0 {name=MPPB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 570 0 1 {name=l89 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 2000 600 0 0 {name=l90 sig_type=std_logic lab=d[8]}
C {lab_pin.sym} 2040 630 0 1 {name=l91 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2040 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNSA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 1 {name=l93 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 180 900 0 0 {name=l94 sig_type=std_logic lab=d[11]}
C {lab_pin.sym} 220 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=MNSB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 870 0 1 {name=l97 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 440 900 0 0 {name=l98 sig_type=std_logic lab=refb}
C {lab_pin.sym} 480 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MPSA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 870 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l102 sig_type=std_logic lab=d[11]}
C {lab_pin.sym} 740 930 0 1 {name=l103 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 740 900 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 900 0 0 {name=MPSB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 870 0 1 {name=l105 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 960 900 0 0 {name=l106 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1000 930 0 1 {name=l107 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1000 900 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1240 900 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1240 870 0 0 {name=l109 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1240 930 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 870 0 1 {name=l111 sig_type=std_logic lab=fclk}
C {lab_pin.sym} 1480 900 0 0 {name=l112 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1520 930 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 900 0 0 {name=MPC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 870 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 900 0 0 {name=l116 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1780 930 0 1 {name=l117 sig_type=std_logic lab=fclk}
C {lab_pin.sym} 1780 900 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2020 900 0 0 {name=XF1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1930 880 0 0 {name=l119 sig_type=std_logic lab=fclk}
C {lab_pin.sym} 1930 900 0 0 {name=l120 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 1930 920 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2110 880 0 1 {name=l122 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2110 900 0 1 {name=l123 sig_type=std_logic lab=q1b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 1200 0 0 {name=XF2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 1180 0 0 {name=l124 sig_type=std_logic lab=fclk}
C {lab_pin.sym} 110 1200 0 0 {name=l125 sig_type=std_logic lab=q1}
C {lab_pin.sym} 110 1220 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 1180 0 1 {name=l127 sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 290 1200 0 1 {name=l128 sig_type=std_logic lab=q2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MNU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1170 0 1 {name=l129 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 440 1200 0 0 {name=l130 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 480 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l134 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 740 1230 0 1 {name=l135 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 740 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=MPR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1200 0 0 {name=l138 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 1000 1230 0 1 {name=l139 sig_type=std_logic lab=det}
C {lab_pin.sym} 1000 1200 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 1240 1200 0 0 {name=RD
w=0.5e-6
l=33e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 1170 0 0 {name=l141 sig_type=std_logic lab=det}
C {lab_pin.sym} 1240 1230 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CD
model=cap_cmim
w=19.6e-6
l=19.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l143 sig_type=std_logic lab=det}
C {lab_pin.sym} 1500 1230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MNR1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1170 0 1 {name=l145 sig_type=std_logic lab=okb}
C {lab_pin.sym} 1740 1200 0 0 {name=l146 sig_type=std_logic lab=det}
C {lab_pin.sym} 1780 1230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1200 0 0 {name=MPR1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 1170 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1200 0 0 {name=l150 sig_type=std_logic lab=det}
C {lab_pin.sym} 2040 1230 0 1 {name=l151 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2040 1200 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=l153 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 180 1500 0 0 {name=l154 sig_type=std_logic lab=okb}
C {lab_pin.sym} 220 1530 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1500 0 0 {name=MPR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 1470 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1500 0 0 {name=l158 sig_type=std_logic lab=okb}
C {lab_pin.sym} 480 1530 0 1 {name=l159 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 480 1500 0 1 {name=l160 sig_type=std_logic lab=vdd}
