v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode for the tail} 160 -650 0 0 0.2 0.2 {}
T {base, three units of 5 ua} 420 -650 0 0 0.2 0.2 {}
T {trim switch, drop under 5 mv} 680 -650 0 0 0.2 0.2 {}
T {trim bit 0, 1 of 7 units} 940 -650 0 0 0.2 0.2 {}
T {trim switch, drop under 5 mv} 1200 -650 0 0 0.2 0.2 {}
T {trim bit 1, 2 of 7 units} 1460 -650 0 0 0.2 0.2 {}
T {trim switch, drop under 5 mv} 160 -470 0 0 0.2 0.2 {}
T {trim bit 2, 4 of 7 units} 420 -470 0 0 0.2 0.2 {}
T {tail, 0.8 of reference for kd 5.6 ua/rad} 680 -470 0 0 0.2 0.2 {}
T {input pair, small gate load} 940 -470 0 0 0.2 0.2 {}
T {input pair, small gate load} 1200 -470 0 0 0.2 0.2 {}
T {mirror, short for speed} 1460 -470 0 0 0.2 0.2 {}
T {mirror, short for speed} 160 -290 0 0 0.2 0.2 {}
T {mirror, short for speed} 420 -290 0 0 0.2 0.2 {}
T {source of hp side current} 680 -290 0 0 0.2 0.2 {}
T {mirror, short for speed} 940 -290 0 0 0.2 0.2 {}
T {sink of hn side current} 1200 -290 0 0 0.2 0.2 {}
T {pulse inverter} 1460 -290 0 0 0.2 0.2 {}
T {pulse inverter} 160 -110 0 0 0.2 0.2 {}
T {sink switch in the source, drain stays on vtune} 420 -110 0 0 0.2 0.2 {}
T {source switch in the source, drain stays on vtune} 680 -110 0 0 0.2 0.2 {}
T {nmos half of the preset gate, 16 um: its channel charge offsets the pmos's at release} 940 70 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1000 0 0 {name=p1 lab=hp}
C {ipin.sym} 0 -960 0 0 {name=p2 lab=hn}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=pulse}
C {iopin.sym} 0 -880 0 0 {name=p4 lab=vtune}
C {ipin.sym} 0 -840 0 0 {name=p5 lab=v_preset}
C {ipin.sym} 0 -800 0 0 {name=p6 lab=preset_en}
C {ipin.sym} 0 -760 0 0 {name=p7 lab=trim[2:0]}
C {ipin.sym} 0 -720 0 0 {name=p8 lab=vb_pump}
C {iopin.sym} 0 -680 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MR
l=1e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -670 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -700 0 0 {name=MU0
l=2e-6
w=3e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -730 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 -700 0 0 {name=l6 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 480 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -700 0 0 {name=MW0
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -730 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 -700 0 0 {name=l10 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 740 -670 0 1 {name=l11 sig_type=std_logic lab=u0}
C {lab_pin.sym} 740 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -700 0 0 {name=MU1
l=2e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -730 0 1 {name=l13 sig_type=std_logic lab=u0}
C {lab_pin.sym} 960 -700 0 0 {name=l14 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 1000 -670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -700 0 0 {name=MW1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -730 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -700 0 0 {name=l18 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1260 -670 0 1 {name=l19 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1260 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MU2
l=2e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -730 0 1 {name=l21 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1480 -700 0 0 {name=l22 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 1520 -670 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=MW2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -550 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 -520 0 0 {name=l26 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 220 -490 0 1 {name=l27 sig_type=std_logic lab=u2}
C {lab_pin.sym} 220 -520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -520 0 0 {name=MU3
l=2e-6
w=4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -550 0 1 {name=l29 sig_type=std_logic lab=u2}
C {lab_pin.sym} 440 -520 0 0 {name=l30 sig_type=std_logic lab=vb_pump}
C {lab_pin.sym} 480 -490 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -520 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -520 0 0 {name=MT
l=1e-6
w=3.2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -490 0 1 {name=l33 sig_type=std_logic lab=cs}
C {lab_pin.sym} 700 -520 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 -550 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -520 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -520 0 0 {name=M1
l=0.2e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -490 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 -520 0 0 {name=l38 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1000 -550 0 1 {name=l39 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1000 -520 0 1 {name=l40 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -520 0 0 {name=M2
l=0.2e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -490 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 -520 0 0 {name=l42 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1260 -550 0 1 {name=l43 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1260 -520 0 1 {name=l44 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -520 0 0 {name=M3
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -550 0 1 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1480 -520 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1520 -490 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=M5
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 1 {name=l49 sig_type=std_logic lab=d5}
C {lab_pin.sym} 180 -340 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -310 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 0 {name=M7
l=0.3e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -310 0 1 {name=l53 sig_type=std_logic lab=d5}
C {lab_pin.sym} 440 -340 0 0 {name=l54 sig_type=std_logic lab=d5}
C {lab_pin.sym} 480 -370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -340 0 0 {name=M8
l=0.3e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -310 0 1 {name=l57 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 -340 0 0 {name=l58 sig_type=std_logic lab=d5}
C {lab_pin.sym} 740 -370 0 1 {name=l59 sig_type=std_logic lab=s8}
C {lab_pin.sym} 740 -340 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -340 0 0 {name=M4
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -370 0 1 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 -340 0 0 {name=l62 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1000 -310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -340 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -340 0 0 {name=M6
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -370 0 1 {name=l65 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1220 -340 0 0 {name=l66 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1260 -310 0 1 {name=l67 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1260 -340 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -340 0 0 {name=MIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -310 0 1 {name=l69 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 1480 -340 0 0 {name=l70 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1520 -370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -340 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l73 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 180 -160 0 0 {name=l74 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 220 -130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=MS6
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 1 {name=l77 sig_type=std_logic lab=s6}
C {lab_pin.sym} 440 -160 0 0 {name=l78 sig_type=std_logic lab=pulse_d}
C {lab_pin.sym} 480 -130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MS8
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -130 0 1 {name=l81 sig_type=std_logic lab=s8}
C {lab_pin.sym} 700 -160 0 0 {name=l82 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 740 -190 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -160 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 20 0 0 {name=MP
l=0.13e-6
w=16e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -10 0 1 {name=l109 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 960 20 0 0 {name=l110 sig_type=std_logic lab=preset_en}
C {lab_pin.sym} 1000 50 0 1 {name=l111 sig_type=std_logic lab=v_preset}
C {lab_pin.sym} 1000 20 0 1 {name=l112 sig_type=std_logic lab=vss}
T {preset pmos 24 um, leaves 1.4 mV or less on vtune at release} 1200 70 0 0 0.2 0.2 {}
T {preset_en inverter} 1460 70 0 0 0.2 0.2 {}
T {preset_en inverter} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 20 0 0 {name=MPP
l=0.13e-6
w=24e-6
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 50 0 1 {name=l113 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1220 20 0 0 {name=l114 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1260 -10 0 1 {name=l115 sig_type=std_logic lab=v_preset}
C {lab_pin.sym} 1260 20 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=MIPE
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 50 0 1 {name=l117 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1480 20 0 0 {name=l118 sig_type=std_logic lab=preset_en}
C {lab_pin.sym} 1520 -10 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 20 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MINE
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l121 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 180 200 0 0 {name=l122 sig_type=std_logic lab=preset_en}
C {lab_pin.sym} 220 230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {pass gate, delay of the pulse inverter} 420 250 0 0 0.2 0.2 {}
T {pass gate, delay of the pulse inverter} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MDLN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 1 {name=l125 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 440 200 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 230 0 1 {name=l127 sig_type=std_logic lab=pulse_d}
C {lab_pin.sym} 480 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MDLP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 1 {name=l129 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 700 200 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 170 0 1 {name=l131 sig_type=std_logic lab=pulse_d}
C {lab_pin.sym} 740 200 0 1 {name=l132 sig_type=std_logic lab=vdd}
