v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {43.6 kohm, 20 ua ladder} 160 -650 0 0 0.2 0.2 {}
T {7.75 kohm, 0.155 v across taps} 420 -650 0 0 0.2 0.2 {}
T {8.6 kohm, centres on 0.25 v} 680 -650 0 0 0.2 0.2 {}
T {96 fF, holds tap against kickback} 940 -650 0 0 0.2 0.2 {}
T {96 fF, holds tap against kickback} 1200 -650 0 0 0.2 0.2 {}
T {local clock inverter} 1460 -650 0 0 0.2 0.2 {}
T {local clock inverter} 160 -470 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 420 -470 0 0 0.2 0.2 {}
T {input pair, w 1e-6 l 0.13e-6} 680 -470 0 0 0.2 0.2 {}
T {input pair, w 1e-6 l 0.13e-6} 940 -470 0 0 0.2 0.2 {}
T {threshold pair, matches input pair} 1200 -470 0 0 0.2 0.2 {}
T {threshold pair, matches input pair} 1460 -470 0 0 0.2 0.2 {}
T {cross-coupled latch} 160 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 420 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 680 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 940 -290 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1200 -290 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1460 -290 0 0 0.2 0.2 {}
T {reset switch, minimum size} 160 -110 0 0 0.2 0.2 {}
T {reset switch, minimum size} 420 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 70 0 0 0.2 0.2 {}
T {local clock inverter} 1200 70 0 0 0.2 0.2 {}
T {local clock inverter} 1460 70 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 160 250 0 0 0.2 0.2 {}
T {input pair, w 1e-6 l 0.13e-6} 420 250 0 0 0.2 0.2 {}
T {input pair, w 1e-6 l 0.13e-6} 680 250 0 0 0.2 0.2 {}
T {threshold pair, matches input pair} 940 250 0 0 0.2 0.2 {}
T {threshold pair, matches input pair} 1200 250 0 0 0.2 0.2 {}
T {cross-coupled latch} 1460 250 0 0 0.2 0.2 {}
T {cross-coupled latch} 160 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 420 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 680 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 940 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1200 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1460 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 160 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 790 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1000 0 0 {name=p1 lab=hp}
C {ipin.sym} 0 -960 0 0 {name=p2 lab=hn}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=strobe}
C {opin.sym} 0 -880 0 0 {name=p4 lab=beat_hi}
C {opin.sym} 0 -840 0 0 {name=p5 lab=beat_lo}
C {ipin.sym} 0 -800 0 0 {name=p6 lab=v_half}
C {iopin.sym} 0 -760 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RA
w=0.5e-6
l=83.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=rh}
C {sg13g2_pr/rppd.sym} 460 -700 0 0 {name=RB
w=0.5e-6
l=14.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -730 0 0 {name=l3 sig_type=std_logic lab=rh}
C {lab_pin.sym} 460 -670 0 0 {name=l4 sig_type=std_logic lab=rl}
C {sg13g2_pr/rppd.sym} 720 -700 0 0 {name=RC
w=0.5e-6
l=16.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 -730 0 0 {name=l5 sig_type=std_logic lab=rl}
C {lab_pin.sym} 720 -670 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 -700 0 0 {name=CA
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -730 0 0 {name=l7 sig_type=std_logic lab=rh}
C {lab_pin.sym} 980 -670 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 -700 0 0 {name=CB
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 -730 0 0 {name=l9 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1240 -670 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=HIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -670 0 1 {name=l11 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 1480 -700 0 0 {name=l12 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1520 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=HIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -550 0 1 {name=l15 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 180 -520 0 0 {name=l16 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 220 -490 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -520 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -520 0 0 {name=HT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -490 0 1 {name=l19 sig_type=std_logic lab=Ht}
C {lab_pin.sym} 440 -520 0 0 {name=l20 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 480 -550 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -520 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -520 0 0 {name=HA1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -490 0 1 {name=l23 sig_type=std_logic lab=Hx1}
C {lab_pin.sym} 700 -520 0 0 {name=l24 sig_type=std_logic lab=hp}
C {lab_pin.sym} 740 -550 0 1 {name=l25 sig_type=std_logic lab=Ht}
C {lab_pin.sym} 740 -520 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -520 0 0 {name=HA2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -490 0 1 {name=l27 sig_type=std_logic lab=Hx2}
C {lab_pin.sym} 960 -520 0 0 {name=l28 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1000 -550 0 1 {name=l29 sig_type=std_logic lab=Ht}
C {lab_pin.sym} 1000 -520 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -520 0 0 {name=HB1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -490 0 1 {name=l31 sig_type=std_logic lab=Hx1}
C {lab_pin.sym} 1220 -520 0 0 {name=l32 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1260 -550 0 1 {name=l33 sig_type=std_logic lab=Ht}
C {lab_pin.sym} 1260 -520 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -520 0 0 {name=HB2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -490 0 1 {name=l35 sig_type=std_logic lab=Hx2}
C {lab_pin.sym} 1480 -520 0 0 {name=l36 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1520 -550 0 1 {name=l37 sig_type=std_logic lab=Ht}
C {lab_pin.sym} 1520 -520 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=HC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -310 0 1 {name=l39 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 180 -340 0 0 {name=l40 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 220 -370 0 1 {name=l41 sig_type=std_logic lab=Hx1}
C {lab_pin.sym} 220 -340 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 0 {name=HC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -310 0 1 {name=l43 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 440 -340 0 0 {name=l44 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 480 -370 0 1 {name=l45 sig_type=std_logic lab=Hx2}
C {lab_pin.sym} 480 -340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 0 {name=HL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -370 0 1 {name=l47 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 700 -340 0 0 {name=l48 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 740 -310 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -340 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -340 0 0 {name=HL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -370 0 1 {name=l51 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 960 -340 0 0 {name=l52 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 1000 -310 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -340 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -340 0 0 {name=HR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -370 0 1 {name=l55 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 1220 -340 0 0 {name=l56 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 1260 -310 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -340 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -340 0 0 {name=HR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -370 0 1 {name=l59 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 1480 -340 0 0 {name=l60 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 1520 -310 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=HR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l63 sig_type=std_logic lab=Hx1}
C {lab_pin.sym} 180 -160 0 0 {name=l64 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 220 -130 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=HR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 1 {name=l67 sig_type=std_logic lab=Hx2}
C {lab_pin.sym} 440 -160 0 0 {name=l68 sig_type=std_logic lab=Hck}
C {lab_pin.sym} 480 -130 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -160 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=HG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -130 0 1 {name=l71 sig_type=std_logic lab=HG1s}
C {lab_pin.sym} 700 -160 0 0 {name=l72 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 740 -190 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -160 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -160 0 0 {name=HG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -130 0 1 {name=l75 sig_type=std_logic lab=beat_hi}
C {lab_pin.sym} 960 -160 0 0 {name=l76 sig_type=std_logic lab=Hqb}
C {lab_pin.sym} 1000 -190 0 1 {name=l77 sig_type=std_logic lab=HG1s}
C {lab_pin.sym} 1000 -160 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=HG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -190 0 1 {name=l79 sig_type=std_logic lab=beat_hi}
C {lab_pin.sym} 1220 -160 0 0 {name=l80 sig_type=std_logic lab=Ha}
C {lab_pin.sym} 1260 -130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -160 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=HG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -190 0 1 {name=l83 sig_type=std_logic lab=beat_hi}
C {lab_pin.sym} 1480 -160 0 0 {name=l84 sig_type=std_logic lab=Hqb}
C {lab_pin.sym} 1520 -130 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -160 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=HG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 50 0 1 {name=l87 sig_type=std_logic lab=HG2s}
C {lab_pin.sym} 180 20 0 0 {name=l88 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 220 -10 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 20 0 0 {name=HG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 50 0 1 {name=l91 sig_type=std_logic lab=Hqb}
C {lab_pin.sym} 440 20 0 0 {name=l92 sig_type=std_logic lab=beat_hi}
C {lab_pin.sym} 480 -10 0 1 {name=l93 sig_type=std_logic lab=HG2s}
C {lab_pin.sym} 480 20 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 20 0 0 {name=HG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -10 0 1 {name=l95 sig_type=std_logic lab=Hqb}
C {lab_pin.sym} 700 20 0 0 {name=l96 sig_type=std_logic lab=Hb}
C {lab_pin.sym} 740 50 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 20 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 20 0 0 {name=HG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -10 0 1 {name=l99 sig_type=std_logic lab=Hqb}
C {lab_pin.sym} 960 20 0 0 {name=l100 sig_type=std_logic lab=beat_hi}
C {lab_pin.sym} 1000 50 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 20 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 20 0 0 {name=LIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 50 0 1 {name=l103 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 1220 20 0 0 {name=l104 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1260 -10 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 20 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=LIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -10 0 1 {name=l107 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 1480 20 0 0 {name=l108 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1520 50 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 20 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=LT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l111 sig_type=std_logic lab=Lt}
C {lab_pin.sym} 180 200 0 0 {name=l112 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 220 170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=LA1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 230 0 1 {name=l115 sig_type=std_logic lab=Lx1}
C {lab_pin.sym} 440 200 0 0 {name=l116 sig_type=std_logic lab=hn}
C {lab_pin.sym} 480 170 0 1 {name=l117 sig_type=std_logic lab=Lt}
C {lab_pin.sym} 480 200 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=LA2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 1 {name=l119 sig_type=std_logic lab=Lx2}
C {lab_pin.sym} 700 200 0 0 {name=l120 sig_type=std_logic lab=hp}
C {lab_pin.sym} 740 170 0 1 {name=l121 sig_type=std_logic lab=Lt}
C {lab_pin.sym} 740 200 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=LB1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 230 0 1 {name=l123 sig_type=std_logic lab=Lx1}
C {lab_pin.sym} 960 200 0 0 {name=l124 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1000 170 0 1 {name=l125 sig_type=std_logic lab=Lt}
C {lab_pin.sym} 1000 200 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=LB2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 230 0 1 {name=l127 sig_type=std_logic lab=Lx2}
C {lab_pin.sym} 1220 200 0 0 {name=l128 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1260 170 0 1 {name=l129 sig_type=std_logic lab=Lt}
C {lab_pin.sym} 1260 200 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=LC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 1 {name=l131 sig_type=std_logic lab=La}
C {lab_pin.sym} 1480 200 0 0 {name=l132 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 1520 170 0 1 {name=l133 sig_type=std_logic lab=Lx1}
C {lab_pin.sym} 1520 200 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=LC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 410 0 1 {name=l135 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 180 380 0 0 {name=l136 sig_type=std_logic lab=La}
C {lab_pin.sym} 220 350 0 1 {name=l137 sig_type=std_logic lab=Lx2}
C {lab_pin.sym} 220 380 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 380 0 0 {name=LL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 350 0 1 {name=l139 sig_type=std_logic lab=La}
C {lab_pin.sym} 440 380 0 0 {name=l140 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 480 410 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 380 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=LL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 350 0 1 {name=l143 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 700 380 0 0 {name=l144 sig_type=std_logic lab=La}
C {lab_pin.sym} 740 410 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 380 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 380 0 0 {name=LR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 350 0 1 {name=l147 sig_type=std_logic lab=La}
C {lab_pin.sym} 960 380 0 0 {name=l148 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 1000 410 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 380 0 0 {name=LR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 350 0 1 {name=l151 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 1220 380 0 0 {name=l152 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 1260 410 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 380 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=LR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 350 0 1 {name=l155 sig_type=std_logic lab=Lx1}
C {lab_pin.sym} 1480 380 0 0 {name=l156 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 1520 410 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 380 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=LR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 1 {name=l159 sig_type=std_logic lab=Lx2}
C {lab_pin.sym} 180 560 0 0 {name=l160 sig_type=std_logic lab=Lck}
C {lab_pin.sym} 220 590 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 560 0 0 {name=LG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 590 0 1 {name=l163 sig_type=std_logic lab=LG1s}
C {lab_pin.sym} 440 560 0 0 {name=l164 sig_type=std_logic lab=La}
C {lab_pin.sym} 480 530 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 560 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=LG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 590 0 1 {name=l167 sig_type=std_logic lab=beat_lo}
C {lab_pin.sym} 700 560 0 0 {name=l168 sig_type=std_logic lab=Lqb}
C {lab_pin.sym} 740 530 0 1 {name=l169 sig_type=std_logic lab=LG1s}
C {lab_pin.sym} 740 560 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 560 0 0 {name=LG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 530 0 1 {name=l171 sig_type=std_logic lab=beat_lo}
C {lab_pin.sym} 960 560 0 0 {name=l172 sig_type=std_logic lab=La}
C {lab_pin.sym} 1000 590 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 560 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 560 0 0 {name=LG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 530 0 1 {name=l175 sig_type=std_logic lab=beat_lo}
C {lab_pin.sym} 1220 560 0 0 {name=l176 sig_type=std_logic lab=Lqb}
C {lab_pin.sym} 1260 590 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 560 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 560 0 0 {name=LG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 590 0 1 {name=l179 sig_type=std_logic lab=LG2s}
C {lab_pin.sym} 1480 560 0 0 {name=l180 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 1520 530 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 560 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=LG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l183 sig_type=std_logic lab=Lqb}
C {lab_pin.sym} 180 740 0 0 {name=l184 sig_type=std_logic lab=beat_lo}
C {lab_pin.sym} 220 710 0 1 {name=l185 sig_type=std_logic lab=LG2s}
C {lab_pin.sym} 220 740 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 740 0 0 {name=LG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 710 0 1 {name=l187 sig_type=std_logic lab=Lqb}
C {lab_pin.sym} 440 740 0 0 {name=l188 sig_type=std_logic lab=Lb}
C {lab_pin.sym} 480 770 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 740 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 740 0 0 {name=LG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 710 0 1 {name=l191 sig_type=std_logic lab=Lqb}
C {lab_pin.sym} 700 740 0 0 {name=l192 sig_type=std_logic lab=beat_lo}
C {lab_pin.sym} 740 770 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 740 0 1 {name=l194 sig_type=std_logic lab=vss}
