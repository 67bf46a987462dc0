v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {coupling, 0.7 of swing held} 160 -650 0 0 0.2 0.2 {}
T {10 kohm bias, far above 200 ohm} 420 -650 0 0 0.2 0.2 {}
T {ron about 360 ohm, track constant under 3 ps} 680 -650 0 0 0.2 0.2 {}
T {2.4 fF hold plus 5 fF of gates, kt/c 0.8 mv} 940 -650 0 0 0.2 0.2 {}
T {antiphase dummy, same as main} 1200 -650 0 0 0.2 0.2 {}
T {hold plus pump and monitor gates} 1460 -650 0 0 0.2 0.2 {}
T {emitter wire, 10 um of metal} 160 -470 0 0 0.2 0.2 {}
T {hold wire to pump, 10 um} 420 -470 0 0 0.2 0.2 {}
T {coupling, 0.7 of swing held} 680 -470 0 0 0.2 0.2 {}
T {10 kohm bias, far above 200 ohm} 940 -470 0 0 0.2 0.2 {}
T {ron about 360 ohm, track constant under 3 ps} 1200 -470 0 0 0.2 0.2 {}
T {2.4 fF hold plus 5 fF of gates, kt/c 0.8 mv} 1460 -470 0 0 0.2 0.2 {}
T {antiphase dummy, same as main} 160 -290 0 0 0.2 0.2 {}
T {hold plus pump and monitor gates} 420 -290 0 0 0.2 0.2 {}
T {emitter wire, 10 um of metal} 680 -290 0 0 0.2 0.2 {}
T {hold wire to pump, 10 um} 940 -290 0 0 0.2 0.2 {}
T {33.4 kohm, vcm at 0.42 v so gate_s stays within 1.32 v of the swing} 1200 -290 0 0 0.2 0.2 {}
T {18 kohm, 23 ua divider} 1460 -290 0 0 0.2 0.2 {}
T {150 fF, splits the two bias paths} 160 -110 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1000 0 0 {name=p1 lab=ep}
C {ipin.sym} 0 -960 0 0 {name=p2 lab=en}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=trk}
C {ipin.sym} 0 -880 0 0 {name=p4 lab=trkb}
C {opin.sym} 0 -840 0 0 {name=p5 lab=hp}
C {opin.sym} 0 -800 0 0 {name=p6 lab=hn}
C {ipin.sym} 0 -760 0 0 {name=p7 lab=v_half}
C {iopin.sym} 0 -720 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -680 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=CCP
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=ep}
C {lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=sp}
C {sg13g2_pr/rppd.sym} 460 -700 0 0 {name=RBP
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -730 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 460 -670 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -700 0 0 {name=MSP
l=0.13e-6
w=5e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -730 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 -700 0 0 {name=l6 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 740 -670 0 1 {name=l7 sig_type=std_logic lab=hp}
C {lab_pin.sym} 740 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 -700 0 0 {name=CHP
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -730 0 0 {name=l9 sig_type=std_logic lab=hp}
C {lab_pin.sym} 980 -670 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -700 0 0 {name=MDP
l=0.13e-6
w=5e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -730 0 1 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1220 -700 0 0 {name=l12 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 1260 -670 0 1 {name=l13 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1260 -700 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=CDP
model=cap_cmim
w=2.25e-6
l=2.25e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1500 -670 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -520 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -550 0 0 {name=l17 sig_type=std_logic lab=ep}
C {lab_pin.sym} 200 -490 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 -520 0 0 {name=CXP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 -550 0 0 {name=l19 sig_type=std_logic lab=hp}
C {lab_pin.sym} 460 -490 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -520 0 0 {name=CCN
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -550 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -490 0 0 {name=l22 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 980 -520 0 0 {name=RBN
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 980 -550 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 -490 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -520 0 0 {name=MSN
l=0.13e-6
w=5e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -550 0 1 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 -520 0 0 {name=l26 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 1260 -490 0 1 {name=l27 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1260 -520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -520 0 0 {name=CHN
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -550 0 0 {name=l29 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1500 -490 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=MDN
l=0.13e-6
w=5e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 1 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 -340 0 0 {name=l32 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 220 -310 0 1 {name=l33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 -340 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -340 0 0 {name=CDN
model=cap_cmim
w=2.25e-6
l=2.25e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -370 0 0 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 460 -310 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -340 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 -370 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -310 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -340 0 0 {name=CXN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 -370 0 0 {name=l39 sig_type=std_logic lab=hn}
C {lab_pin.sym} 980 -310 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1240 -340 0 0 {name=RT
w=0.5e-6
l=11.19e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -310 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rhigh.sym} 1500 -340 0 0 {name=RL
w=0.5e-6
l=5.98e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -370 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 -310 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -160 0 0 {name=CV
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -190 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 -130 0 0 {name=l46 sig_type=std_logic lab=vss}
T {subthreshold leak to vcm, dc path while held} 420 -110 0 0 0.2 0.2 {}
T {subthreshold leak to vcm, dc path while held} 680 -110 0 0 0.2 0.2 {}
T {dummy leak to vcm} 940 -110 0 0 0.2 0.2 {}
T {dummy leak to vcm} 1200 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=MLP
l=0.13e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 1 {name=l47 sig_type=std_logic lab=hp}
C {lab_pin.sym} 440 -160 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 -130 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 -160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MLN
l=0.13e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -190 0 1 {name=l51 sig_type=std_logic lab=hn}
C {lab_pin.sym} 700 -160 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 -130 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 -160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -160 0 0 {name=MLDP
l=0.13e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -190 0 1 {name=l55 sig_type=std_logic lab=dp}
C {lab_pin.sym} 960 -160 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 -130 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 -160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=MLDN
l=0.13e-6
w=0.15e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -190 0 1 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 -160 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 -130 0 1 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 -160 0 1 {name=l62 sig_type=std_logic lab=vss}
T {first stage, strong rise of trk_n} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=MAP
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 50 0 1 {name=l63 sig_type=std_logic lab=trk_n}
C {lab_pin.sym} 180 20 0 0 {name=l64 sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 -10 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {first stage, light trk load} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 20 0 0 {name=MAN
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -10 0 1 {name=l67 sig_type=std_logic lab=trk_n}
C {lab_pin.sym} 440 20 0 0 {name=l68 sig_type=std_logic lab=trk}
C {lab_pin.sym} 480 50 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 20 0 1 {name=l70 sig_type=std_logic lab=vss}
T {holds gate_s at vdd against the channel swing} 680 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=MBP
l=0.13e-6
w=3e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 50 0 1 {name=l71 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 700 20 0 0 {name=l72 sig_type=std_logic lab=trk_n}
C {lab_pin.sym} 740 -10 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 20 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {cascode, keeps the trk_n edge off gate_s} 940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 20 0 0 {name=MBC
l=0.13e-6
w=12e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -10 0 1 {name=l75 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 960 20 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 50 0 1 {name=l77 sig_type=std_logic lab=mid_s}
C {lab_pin.sym} 1000 20 0 1 {name=l78 sig_type=std_logic lab=vss}
T {pull-down, steep fall of gate_s, load on trk_n damps its bump} 1200 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 20 0 0 {name=MBN
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -10 0 1 {name=l79 sig_type=std_logic lab=mid_s}
C {lab_pin.sym} 1220 20 0 0 {name=l80 sig_type=std_logic lab=trk_n}
C {lab_pin.sym} 1260 50 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 20 0 1 {name=l82 sig_type=std_logic lab=vss}
T {dummy driver, same as main} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=MAPD
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 50 0 1 {name=l83 sig_type=std_logic lab=trkb_n}
C {lab_pin.sym} 1480 20 0 0 {name=l84 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1520 -10 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 20 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {dummy driver, same as main} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MAND
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l87 sig_type=std_logic lab=trkb_n}
C {lab_pin.sym} 180 200 0 0 {name=l88 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 220 230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {dummy driver, same as main} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=MBPD
l=0.13e-6
w=3e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 230 0 1 {name=l91 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 440 200 0 0 {name=l92 sig_type=std_logic lab=trkb_n}
C {lab_pin.sym} 480 170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {dummy driver, same as main} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MBCD
l=0.13e-6
w=12e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l95 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 700 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 230 0 1 {name=l97 sig_type=std_logic lab=mid_d}
C {lab_pin.sym} 740 200 0 1 {name=l98 sig_type=std_logic lab=vss}
T {dummy driver, same as main} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MBND
l=0.13e-6
w=20e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 1 {name=l99 sig_type=std_logic lab=mid_d}
C {lab_pin.sym} 960 200 0 0 {name=l100 sig_type=std_logic lab=trkb_n}
C {lab_pin.sym} 1000 230 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l102 sig_type=std_logic lab=vss}
