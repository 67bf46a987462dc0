v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {23.4 kohm, two ladder units} 160 -650 0 0 0.2 0.2 {}
T {11.7 kohm, one ladder unit} 420 -650 0 0 0.2 0.2 {}
T {23.4 kohm, two ladder units} 680 -650 0 0 0.2 0.2 {}
T {11.7 kohm, one ladder unit} 940 -650 0 0 0.2 0.2 {}
T {23.4 kohm, 12.5 ua ladder} 1200 -650 0 0 0.2 0.2 {}
T {150 fF tap decoupling} 1460 -650 0 0 0.2 0.2 {}
T {150 fF tap decoupling} 160 -470 0 0 0.2 0.2 {}
T {150 fF tap decoupling} 420 -470 0 0 0.2 0.2 {}
T {150 fF tap decoupling} 680 -470 0 0 0.2 0.2 {}
T {20 kohm, isolates filter from kickback} 940 -470 0 0 0.2 0.2 {}
T {1 pF, 20 ns low-pass} 1200 -470 0 0 0.2 0.2 {}
T {local clock inverter} 1460 -470 0 0 0.2 0.2 {}
T {local clock inverter} 160 -290 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 420 -290 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 680 -290 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 940 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 1200 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 1460 -290 0 0 0.2 0.2 {}
T {cross-coupled latch} 160 -110 0 0 0.2 0.2 {}
T {cross-coupled latch} 420 -110 0 0 0.2 0.2 {}
T {reset switch, minimum size} 680 -110 0 0 0.2 0.2 {}
T {reset switch, minimum size} 940 -110 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1200 -110 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1460 -110 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 70 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 250 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 250 0 0 0.2 0.2 {}
T {local clock inverter} 680 250 0 0 0.2 0.2 {}
T {local clock inverter} 940 250 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 1200 250 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 1460 250 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 160 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 420 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 680 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 940 430 0 0 0.2 0.2 {}
T {cross-coupled latch} 1200 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1460 430 0 0 0.2 0.2 {}
T {reset switch, minimum size} 160 610 0 0 0.2 0.2 {}
T {reset switch, minimum size} 420 610 0 0 0.2 0.2 {}
T {reset switch, minimum size} 680 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 610 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 790 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 790 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 1460 790 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 160 970 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 420 970 0 0 0.2 0.2 {}
T {cross-coupled latch} 680 970 0 0 0.2 0.2 {}
T {cross-coupled latch} 940 970 0 0 0.2 0.2 {}
T {cross-coupled latch} 1200 970 0 0 0.2 0.2 {}
T {cross-coupled latch} 1460 970 0 0 0.2 0.2 {}
T {reset switch, minimum size} 160 1150 0 0 0.2 0.2 {}
T {reset switch, minimum size} 420 1150 0 0 0.2 0.2 {}
T {reset switch, minimum size} 680 1150 0 0 0.2 0.2 {}
T {reset switch, minimum size} 940 1150 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 1150 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 1150 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 1330 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 1330 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 1330 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 1330 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 1330 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 1330 0 0 0.2 0.2 {}
T {tail switch, fast regeneration} 160 1510 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 420 1510 0 0 0.2 0.2 {}
T {input pair, w 2e-6 l 0.26e-6} 680 1510 0 0 0.2 0.2 {}
T {cross-coupled latch} 940 1510 0 0 0.2 0.2 {}
T {cross-coupled latch} 1200 1510 0 0 0.2 0.2 {}
T {cross-coupled latch} 1460 1510 0 0 0.2 0.2 {}
T {cross-coupled latch} 160 1690 0 0 0.2 0.2 {}
T {reset switch, minimum size} 420 1690 0 0 0.2 0.2 {}
T {reset switch, minimum size} 680 1690 0 0 0.2 0.2 {}
T {reset switch, minimum size} 940 1690 0 0 0.2 0.2 {}
T {reset switch, minimum size} 1200 1690 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 1690 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 420 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 680 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 940 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1200 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 1460 1870 0 0 0.2 0.2 {}
T {latch gate, minimum size} 160 2050 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1000 0 0 {name=p1 lab=vtune}
C {ipin.sym} 0 -960 0 0 {name=p2 lab=clk}
C {opin.sym} 0 -920 0 0 {name=p3 lab=out_lo}
C {opin.sym} 0 -880 0 0 {name=p4 lab=in_lo}
C {opin.sym} 0 -840 0 0 {name=p5 lab=in_hi}
C {opin.sym} 0 -800 0 0 {name=p6 lab=out_hi}
C {iopin.sym} 0 -760 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R5
w=0.5e-6
l=45.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=t90}
C {sg13g2_pr/rppd.sym} 460 -700 0 0 {name=R4
w=0.5e-6
l=22.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -730 0 0 {name=l3 sig_type=std_logic lab=t90}
C {lab_pin.sym} 460 -670 0 0 {name=l4 sig_type=std_logic lab=t75}
C {sg13g2_pr/rppd.sym} 720 -700 0 0 {name=R3
w=0.5e-6
l=45.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 720 -730 0 0 {name=l5 sig_type=std_logic lab=t75}
C {lab_pin.sym} 720 -670 0 0 {name=l6 sig_type=std_logic lab=t45}
C {sg13g2_pr/rppd.sym} 980 -700 0 0 {name=R2
w=0.5e-6
l=22.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 -730 0 0 {name=l7 sig_type=std_logic lab=t45}
C {lab_pin.sym} 980 -670 0 0 {name=l8 sig_type=std_logic lab=t30}
C {sg13g2_pr/rppd.sym} 1240 -700 0 0 {name=R1
w=0.5e-6
l=45.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -730 0 0 {name=l9 sig_type=std_logic lab=t30}
C {lab_pin.sym} 1240 -670 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=Ct90
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l11 sig_type=std_logic lab=t90}
C {lab_pin.sym} 1500 -670 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -520 0 0 {name=Ct75
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -550 0 0 {name=l13 sig_type=std_logic lab=t75}
C {lab_pin.sym} 200 -490 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -520 0 0 {name=Ct45
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -550 0 0 {name=l15 sig_type=std_logic lab=t45}
C {lab_pin.sym} 460 -490 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -520 0 0 {name=Ct30
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -550 0 0 {name=l17 sig_type=std_logic lab=t30}
C {lab_pin.sym} 720 -490 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 980 -520 0 0 {name=RF
w=0.5e-6
l=38.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 -550 0 0 {name=l19 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 980 -490 0 0 {name=l20 sig_type=std_logic lab=vf}
C {sg13g2_pr/cap_cmim.sym} 1240 -520 0 0 {name=CF
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 -550 0 0 {name=l21 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1240 -490 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -520 0 0 {name=AIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -490 0 1 {name=l23 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 1480 -520 0 0 {name=l24 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 -550 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -520 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=AIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 1 {name=l27 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 180 -340 0 0 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -310 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -340 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 0 {name=AT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -310 0 1 {name=l31 sig_type=std_logic lab=At}
C {lab_pin.sym} 440 -340 0 0 {name=l32 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 480 -370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -340 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -340 0 0 {name=AA1
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -310 0 1 {name=l35 sig_type=std_logic lab=Ax1}
C {lab_pin.sym} 700 -340 0 0 {name=l36 sig_type=std_logic lab=t30}
C {lab_pin.sym} 740 -370 0 1 {name=l37 sig_type=std_logic lab=At}
C {lab_pin.sym} 740 -340 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -340 0 0 {name=AA2
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -310 0 1 {name=l39 sig_type=std_logic lab=Ax2}
C {lab_pin.sym} 960 -340 0 0 {name=l40 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1000 -370 0 1 {name=l41 sig_type=std_logic lab=At}
C {lab_pin.sym} 1000 -340 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -340 0 0 {name=AC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -310 0 1 {name=l43 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 1220 -340 0 0 {name=l44 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 1260 -370 0 1 {name=l45 sig_type=std_logic lab=Ax1}
C {lab_pin.sym} 1260 -340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -340 0 0 {name=AC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -310 0 1 {name=l47 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 1480 -340 0 0 {name=l48 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 1520 -370 0 1 {name=l49 sig_type=std_logic lab=Ax2}
C {lab_pin.sym} 1520 -340 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=AL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l51 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 180 -160 0 0 {name=l52 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 220 -130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=AL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 1 {name=l55 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 440 -160 0 0 {name=l56 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 480 -130 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=AR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -190 0 1 {name=l59 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 700 -160 0 0 {name=l60 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 740 -130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -160 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -160 0 0 {name=AR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -190 0 1 {name=l63 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 960 -160 0 0 {name=l64 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 1000 -130 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -160 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=AR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -190 0 1 {name=l67 sig_type=std_logic lab=Ax1}
C {lab_pin.sym} 1220 -160 0 0 {name=l68 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 1260 -130 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -160 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=AR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -190 0 1 {name=l71 sig_type=std_logic lab=Ax2}
C {lab_pin.sym} 1480 -160 0 0 {name=l72 sig_type=std_logic lab=Ack}
C {lab_pin.sym} 1520 -130 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -160 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=AG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 50 0 1 {name=l75 sig_type=std_logic lab=AG1s}
C {lab_pin.sym} 180 20 0 0 {name=l76 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 220 -10 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 20 0 0 {name=AG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 50 0 1 {name=l79 sig_type=std_logic lab=out_lo}
C {lab_pin.sym} 440 20 0 0 {name=l80 sig_type=std_logic lab=Aqb}
C {lab_pin.sym} 480 -10 0 1 {name=l81 sig_type=std_logic lab=AG1s}
C {lab_pin.sym} 480 20 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 20 0 0 {name=AG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -10 0 1 {name=l83 sig_type=std_logic lab=out_lo}
C {lab_pin.sym} 700 20 0 0 {name=l84 sig_type=std_logic lab=Aa}
C {lab_pin.sym} 740 50 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 20 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 20 0 0 {name=AG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -10 0 1 {name=l87 sig_type=std_logic lab=out_lo}
C {lab_pin.sym} 960 20 0 0 {name=l88 sig_type=std_logic lab=Aqb}
C {lab_pin.sym} 1000 50 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 20 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 20 0 0 {name=AG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 50 0 1 {name=l91 sig_type=std_logic lab=AG2s}
C {lab_pin.sym} 1220 20 0 0 {name=l92 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 1260 -10 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 20 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=AG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 50 0 1 {name=l95 sig_type=std_logic lab=Aqb}
C {lab_pin.sym} 1480 20 0 0 {name=l96 sig_type=std_logic lab=out_lo}
C {lab_pin.sym} 1520 -10 0 1 {name=l97 sig_type=std_logic lab=AG2s}
C {lab_pin.sym} 1520 20 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=AG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l99 sig_type=std_logic lab=Aqb}
C {lab_pin.sym} 180 200 0 0 {name=l100 sig_type=std_logic lab=Ab}
C {lab_pin.sym} 220 230 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=AG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 170 0 1 {name=l103 sig_type=std_logic lab=Aqb}
C {lab_pin.sym} 440 200 0 0 {name=l104 sig_type=std_logic lab=out_lo}
C {lab_pin.sym} 480 230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=BIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 1 {name=l107 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 700 200 0 0 {name=l108 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 170 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=BIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 1 {name=l111 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 960 200 0 0 {name=l112 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 230 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=BT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 230 0 1 {name=l115 sig_type=std_logic lab=Bt}
C {lab_pin.sym} 1220 200 0 0 {name=l116 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 1260 170 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=BA1
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 1 {name=l119 sig_type=std_logic lab=Bx1}
C {lab_pin.sym} 1480 200 0 0 {name=l120 sig_type=std_logic lab=t45}
C {lab_pin.sym} 1520 170 0 1 {name=l121 sig_type=std_logic lab=Bt}
C {lab_pin.sym} 1520 200 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=BA2
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 410 0 1 {name=l123 sig_type=std_logic lab=Bx2}
C {lab_pin.sym} 180 380 0 0 {name=l124 sig_type=std_logic lab=vf}
C {lab_pin.sym} 220 350 0 1 {name=l125 sig_type=std_logic lab=Bt}
C {lab_pin.sym} 220 380 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 380 0 0 {name=BC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 410 0 1 {name=l127 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 440 380 0 0 {name=l128 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 480 350 0 1 {name=l129 sig_type=std_logic lab=Bx1}
C {lab_pin.sym} 480 380 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 380 0 0 {name=BC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 410 0 1 {name=l131 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 700 380 0 0 {name=l132 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 740 350 0 1 {name=l133 sig_type=std_logic lab=Bx2}
C {lab_pin.sym} 740 380 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 380 0 0 {name=BL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 350 0 1 {name=l135 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 960 380 0 0 {name=l136 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 1000 410 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 380 0 0 {name=BL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 350 0 1 {name=l139 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 1220 380 0 0 {name=l140 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 1260 410 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 380 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=BR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 350 0 1 {name=l143 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 1480 380 0 0 {name=l144 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 1520 410 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 380 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=BR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 1 {name=l147 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 180 560 0 0 {name=l148 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 220 590 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 560 0 0 {name=BR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 530 0 1 {name=l151 sig_type=std_logic lab=Bx1}
C {lab_pin.sym} 440 560 0 0 {name=l152 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 480 590 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 560 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=BR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 530 0 1 {name=l155 sig_type=std_logic lab=Bx2}
C {lab_pin.sym} 700 560 0 0 {name=l156 sig_type=std_logic lab=Bck}
C {lab_pin.sym} 740 590 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 560 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 560 0 0 {name=BG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 590 0 1 {name=l159 sig_type=std_logic lab=BG1s}
C {lab_pin.sym} 960 560 0 0 {name=l160 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 1000 530 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 560 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 560 0 0 {name=BG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 590 0 1 {name=l163 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 1220 560 0 0 {name=l164 sig_type=std_logic lab=Bqb}
C {lab_pin.sym} 1260 530 0 1 {name=l165 sig_type=std_logic lab=BG1s}
C {lab_pin.sym} 1260 560 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=BG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 530 0 1 {name=l167 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 1480 560 0 0 {name=l168 sig_type=std_logic lab=Ba}
C {lab_pin.sym} 1520 590 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 740 0 0 {name=BG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 710 0 1 {name=l171 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 180 740 0 0 {name=l172 sig_type=std_logic lab=Bqb}
C {lab_pin.sym} 220 770 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 740 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 740 0 0 {name=BG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 770 0 1 {name=l175 sig_type=std_logic lab=BG2s}
C {lab_pin.sym} 440 740 0 0 {name=l176 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 480 710 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 740 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 740 0 0 {name=BG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=l179 sig_type=std_logic lab=Bqb}
C {lab_pin.sym} 700 740 0 0 {name=l180 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 740 710 0 1 {name=l181 sig_type=std_logic lab=BG2s}
C {lab_pin.sym} 740 740 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 740 0 0 {name=BG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 710 0 1 {name=l183 sig_type=std_logic lab=Bqb}
C {lab_pin.sym} 960 740 0 0 {name=l184 sig_type=std_logic lab=Bb}
C {lab_pin.sym} 1000 770 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 740 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 740 0 0 {name=BG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 710 0 1 {name=l187 sig_type=std_logic lab=Bqb}
C {lab_pin.sym} 1220 740 0 0 {name=l188 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 1260 770 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 740 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 740 0 0 {name=CT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 710 0 1 {name=l191 sig_type=std_logic lab=Ct}
C {lab_pin.sym} 1480 740 0 0 {name=l192 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 770 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 740 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=CA1
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 890 0 1 {name=l195 sig_type=std_logic lab=Cx1}
C {lab_pin.sym} 180 920 0 0 {name=l196 sig_type=std_logic lab=vf}
C {lab_pin.sym} 220 950 0 1 {name=l197 sig_type=std_logic lab=Ct}
C {lab_pin.sym} 220 920 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 920 0 0 {name=CA2
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 890 0 1 {name=l199 sig_type=std_logic lab=Cx2}
C {lab_pin.sym} 440 920 0 0 {name=l200 sig_type=std_logic lab=t75}
C {lab_pin.sym} 480 950 0 1 {name=l201 sig_type=std_logic lab=Ct}
C {lab_pin.sym} 480 920 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=CC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 890 0 1 {name=l203 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 700 920 0 0 {name=l204 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 740 950 0 1 {name=l205 sig_type=std_logic lab=Cx1}
C {lab_pin.sym} 740 920 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 920 0 0 {name=CC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 890 0 1 {name=l207 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 960 920 0 0 {name=l208 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 1000 950 0 1 {name=l209 sig_type=std_logic lab=Cx2}
C {lab_pin.sym} 1000 920 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 920 0 0 {name=CL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 950 0 1 {name=l211 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 1220 920 0 0 {name=l212 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 1260 890 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 920 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 920 0 0 {name=CL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 950 0 1 {name=l215 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 1480 920 0 0 {name=l216 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 1520 890 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 920 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=CR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1130 0 1 {name=l219 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 180 1100 0 0 {name=l220 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1070 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1100 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=CR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 1130 0 1 {name=l223 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 440 1100 0 0 {name=l224 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 1070 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=CR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1130 0 1 {name=l227 sig_type=std_logic lab=Cx1}
C {lab_pin.sym} 700 1100 0 0 {name=l228 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 1070 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1100 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1100 0 0 {name=CR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1130 0 1 {name=l231 sig_type=std_logic lab=Cx2}
C {lab_pin.sym} 960 1100 0 0 {name=l232 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 1070 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1100 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1100 0 0 {name=CG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1130 0 1 {name=l235 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 1220 1100 0 0 {name=l236 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 1260 1070 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=CG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1130 0 1 {name=l239 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 1480 1100 0 0 {name=l240 sig_type=std_logic lab=Cqb}
C {lab_pin.sym} 1520 1070 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1100 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1280 0 0 {name=CG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1250 0 1 {name=l243 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 180 1280 0 0 {name=l244 sig_type=std_logic lab=Ca}
C {lab_pin.sym} 220 1310 0 1 {name=l245 sig_type=std_logic lab=CG1s}
C {lab_pin.sym} 220 1280 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1280 0 0 {name=CG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1250 0 1 {name=l247 sig_type=std_logic lab=CG1s}
C {lab_pin.sym} 440 1280 0 0 {name=l248 sig_type=std_logic lab=Cqb}
C {lab_pin.sym} 480 1310 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1280 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=CG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1310 0 1 {name=l251 sig_type=std_logic lab=Cqb}
C {lab_pin.sym} 700 1280 0 0 {name=l252 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 740 1250 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1280 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1280 0 0 {name=CG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1310 0 1 {name=l255 sig_type=std_logic lab=Cqb}
C {lab_pin.sym} 960 1280 0 0 {name=l256 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 1000 1250 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1280 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1280 0 0 {name=CG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1250 0 1 {name=l259 sig_type=std_logic lab=Cqb}
C {lab_pin.sym} 1220 1280 0 0 {name=l260 sig_type=std_logic lab=Cb}
C {lab_pin.sym} 1260 1310 0 1 {name=l261 sig_type=std_logic lab=CG2s}
C {lab_pin.sym} 1260 1280 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=CG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1250 0 1 {name=l263 sig_type=std_logic lab=CG2s}
C {lab_pin.sym} 1480 1280 0 0 {name=l264 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 1520 1310 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1280 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=DT
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1430 0 1 {name=l267 sig_type=std_logic lab=Dt}
C {lab_pin.sym} 180 1460 0 0 {name=l268 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1490 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1460 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1460 0 0 {name=DA1
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1430 0 1 {name=l271 sig_type=std_logic lab=Dx1}
C {lab_pin.sym} 440 1460 0 0 {name=l272 sig_type=std_logic lab=vf}
C {lab_pin.sym} 480 1490 0 1 {name=l273 sig_type=std_logic lab=Dt}
C {lab_pin.sym} 480 1460 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1460 0 0 {name=DA2
l=0.26e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1430 0 1 {name=l275 sig_type=std_logic lab=Dx2}
C {lab_pin.sym} 700 1460 0 0 {name=l276 sig_type=std_logic lab=t90}
C {lab_pin.sym} 740 1490 0 1 {name=l277 sig_type=std_logic lab=Dt}
C {lab_pin.sym} 740 1460 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1460 0 0 {name=DC1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1430 0 1 {name=l279 sig_type=std_logic lab=Da}
C {lab_pin.sym} 960 1460 0 0 {name=l280 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1000 1490 0 1 {name=l281 sig_type=std_logic lab=Dx1}
C {lab_pin.sym} 1000 1460 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1460 0 0 {name=DC2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1430 0 1 {name=l283 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1220 1460 0 0 {name=l284 sig_type=std_logic lab=Da}
C {lab_pin.sym} 1260 1490 0 1 {name=l285 sig_type=std_logic lab=Dx2}
C {lab_pin.sym} 1260 1460 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1460 0 0 {name=DL1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1490 0 1 {name=l287 sig_type=std_logic lab=Da}
C {lab_pin.sym} 1480 1460 0 0 {name=l288 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1520 1430 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1460 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1640 0 0 {name=DL2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1670 0 1 {name=l291 sig_type=std_logic lab=Db}
C {lab_pin.sym} 180 1640 0 0 {name=l292 sig_type=std_logic lab=Da}
C {lab_pin.sym} 220 1610 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1640 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1640 0 0 {name=DR1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 1670 0 1 {name=l295 sig_type=std_logic lab=Da}
C {lab_pin.sym} 440 1640 0 0 {name=l296 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 1610 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1640 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1640 0 0 {name=DR2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1670 0 1 {name=l299 sig_type=std_logic lab=Db}
C {lab_pin.sym} 700 1640 0 0 {name=l300 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 1610 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1640 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1640 0 0 {name=DR3
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1670 0 1 {name=l303 sig_type=std_logic lab=Dx1}
C {lab_pin.sym} 960 1640 0 0 {name=l304 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 1610 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1640 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1640 0 0 {name=DR4
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1670 0 1 {name=l307 sig_type=std_logic lab=Dx2}
C {lab_pin.sym} 1220 1640 0 0 {name=l308 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1260 1610 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1640 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1640 0 0 {name=DG1P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1670 0 1 {name=l311 sig_type=std_logic lab=out_hi}
C {lab_pin.sym} 1480 1640 0 0 {name=l312 sig_type=std_logic lab=Da}
C {lab_pin.sym} 1520 1610 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1640 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1820 0 0 {name=DG1P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1850 0 1 {name=l315 sig_type=std_logic lab=out_hi}
C {lab_pin.sym} 180 1820 0 0 {name=l316 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 220 1790 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1820 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1820 0 0 {name=DG1N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1790 0 1 {name=l319 sig_type=std_logic lab=out_hi}
C {lab_pin.sym} 440 1820 0 0 {name=l320 sig_type=std_logic lab=Da}
C {lab_pin.sym} 480 1850 0 1 {name=l321 sig_type=std_logic lab=DG1s}
C {lab_pin.sym} 480 1820 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=DG1N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1790 0 1 {name=l323 sig_type=std_logic lab=DG1s}
C {lab_pin.sym} 700 1820 0 0 {name=l324 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 740 1850 0 1 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1820 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1820 0 0 {name=DG2P1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1850 0 1 {name=l327 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 960 1820 0 0 {name=l328 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1000 1790 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1820 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1820 0 0 {name=DG2P2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1850 0 1 {name=l331 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 1220 1820 0 0 {name=l332 sig_type=std_logic lab=out_hi}
C {lab_pin.sym} 1260 1790 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1820 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=DG2N1
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1790 0 1 {name=l335 sig_type=std_logic lab=Dqb}
C {lab_pin.sym} 1480 1820 0 0 {name=l336 sig_type=std_logic lab=Db}
C {lab_pin.sym} 1520 1850 0 1 {name=l337 sig_type=std_logic lab=DG2s}
C {lab_pin.sym} 1520 1820 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=DG2N2
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1970 0 1 {name=l339 sig_type=std_logic lab=DG2s}
C {lab_pin.sym} 180 2000 0 0 {name=l340 sig_type=std_logic lab=out_hi}
C {lab_pin.sym} 220 2030 0 1 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 1 {name=l342 sig_type=std_logic lab=vss}
