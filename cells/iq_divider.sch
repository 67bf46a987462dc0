v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -760 0 0 {name=p1 lab=ep}
C {ipin.sym} -200 -720 0 0 {name=p2 lab=en}
C {opin.sym} -200 -680 0 0 {name=p3 lab=ip}
C {opin.sym} -200 -640 0 0 {name=p4 lab=in}
C {opin.sym} -200 -600 0 0 {name=p5 lab=qp}
C {opin.sym} -200 -560 0 0 {name=p6 lab=qn}
C {ipin.sym} -200 -520 0 0 {name=p7 lab=vb_tail}
C {iopin.sym} -200 -480 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 -440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=Cc1
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -630 0 0 {name=l1 sig_type=std_logic lab=ep}
C {lab_pin.sym} 200 -570 0 0 {name=l2 sig_type=std_logic lab=ckp}
T {clock coupling, sets emitter load} 180 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 -600 0 0 {name=Cc2
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -630 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 -570 0 0 {name=l4 sig_type=std_logic lab=ckn}
T {clock coupling, sets emitter load} 340 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -600 0 0 {name=Rb1
w=0.5u
l=9.458u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 520 -570 0 0 {name=l6 sig_type=std_logic lab=vclk}
T {clock base bias feed} 500 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 -600 0 0 {name=Rb2
w=0.5u
l=9.458u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -630 0 0 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 680 -570 0 0 {name=l8 sig_type=std_logic lab=vclk}
T {clock base bias feed} 660 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -600 0 0 {name=Rvclkt
w=0.5u
l=20.649u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -630 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 -570 0 0 {name=l10 sig_type=std_logic lab=vclk}
T {clock bias divider, about 1.4 v} 820 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=Rvclkb
w=0.5u
l=27.46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -630 0 0 {name=l11 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 1000 -570 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clock bias divider, about 1.4 v} 980 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -600 0 0 {name=Cvclk
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 -630 0 0 {name=l13 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 1160 -570 0 0 {name=l14 sig_type=std_logic lab=vss}
T {bias bypass} 1140 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -600 0 0 {name=Cw1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1320 -630 0 0 {name=l15 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1320 -570 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clock wire, 10 um} 1300 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1480 -600 0 0 {name=Cw2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1480 -630 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1480 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
T {clock wire, 10 um} 1460 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1640 -600 0 0 {name=Rtop
w=8u
l=0.685u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -630 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1640 -570 0 0 {name=l20 sig_type=std_logic lab=ltop}
T {0.1 v common-mode drop} 1620 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Qmc1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -430 0 0 {name=l21 sig_type=std_logic lab=m_x1}
C {lab_pin.sym} 180 -400 0 0 {name=l22 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 220 -370 0 0 {name=l23 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 220 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {clock pair, sample side} 180 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 -400 0 0 {name=Qmc2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -430 0 0 {name=l25 sig_type=std_logic lab=m_x2}
C {lab_pin.sym} 340 -400 0 0 {name=l26 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 -370 0 0 {name=l27 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 380 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clock pair, hold side} 340 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 -400 0 0 {name=Qmd1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 540 -430 0 0 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 -400 0 0 {name=l30 sig_type=std_logic lab=qn}
C {lab_pin.sym} 540 -370 0 0 {name=l31 sig_type=std_logic lab=m_x1}
C {lab_pin.sym} 540 -400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {data pair} 500 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 680 -400 0 0 {name=Qmd2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 700 -430 0 0 {name=l33 sig_type=std_logic lab=ip}
C {lab_pin.sym} 660 -400 0 0 {name=l34 sig_type=std_logic lab=qp}
C {lab_pin.sym} 700 -370 0 0 {name=l35 sig_type=std_logic lab=m_x1}
C {lab_pin.sym} 700 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {data pair} 660 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 -400 0 0 {name=Qmh1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 860 -430 0 0 {name=l37 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 -400 0 0 {name=l38 sig_type=std_logic lab=ip}
C {lab_pin.sym} 860 -370 0 0 {name=l39 sig_type=std_logic lab=m_x2}
C {lab_pin.sym} 860 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {regenerative pair} 820 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Qmh2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -430 0 0 {name=l41 sig_type=std_logic lab=ip}
C {lab_pin.sym} 980 -400 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 -370 0 0 {name=l43 sig_type=std_logic lab=m_x2}
C {lab_pin.sym} 1020 -400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {regenerative pair} 980 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1160 -400 0 0 {name=Qmt
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1180 -430 0 0 {name=l45 sig_type=std_logic lab=m_t}
C {lab_pin.sym} 1140 -400 0 0 {name=l46 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1180 -370 0 0 {name=l47 sig_type=std_logic lab=mt_e}
C {lab_pin.sym} 1180 -400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1.6 ma latch tail} 1140 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -400 0 0 {name=Rmt
w=4u
l=0.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -430 0 0 {name=l49 sig_type=std_logic lab=mt_e}
C {lab_pin.sym} 1320 -370 0 0 {name=l50 sig_type=std_logic lab=vss}
T {emitter degeneration, 8 units} 1300 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 -400 0 0 {name=Rml1
w=2u
l=1.119u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -430 0 0 {name=l51 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 1480 -370 0 0 {name=l52 sig_type=std_logic lab=ip}
T {load, 288 mv swing} 1460 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1640 -400 0 0 {name=Rml2
w=2u
l=1.119u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -430 0 0 {name=l53 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 1640 -370 0 0 {name=l54 sig_type=std_logic lab=in}
T {load, 288 mv swing} 1620 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Qsc1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -230 0 0 {name=l55 sig_type=std_logic lab=s_x1}
C {lab_pin.sym} 180 -200 0 0 {name=l56 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 -170 0 0 {name=l57 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 220 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {clock pair, sample side} 180 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 -200 0 0 {name=Qsc2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -230 0 0 {name=l59 sig_type=std_logic lab=s_x2}
C {lab_pin.sym} 340 -200 0 0 {name=l60 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 -170 0 0 {name=l61 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 380 -200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {clock pair, hold side} 340 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=Qsd1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 540 -230 0 0 {name=l63 sig_type=std_logic lab=qn}
C {lab_pin.sym} 500 -200 0 0 {name=l64 sig_type=std_logic lab=ip}
C {lab_pin.sym} 540 -170 0 0 {name=l65 sig_type=std_logic lab=s_x1}
C {lab_pin.sym} 540 -200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {data pair} 500 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 680 -200 0 0 {name=Qsd2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 700 -230 0 0 {name=l67 sig_type=std_logic lab=qp}
C {lab_pin.sym} 660 -200 0 0 {name=l68 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 -170 0 0 {name=l69 sig_type=std_logic lab=s_x1}
C {lab_pin.sym} 700 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {data pair} 660 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 840 -200 0 0 {name=Qsh1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 860 -230 0 0 {name=l71 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 -200 0 0 {name=l72 sig_type=std_logic lab=qp}
C {lab_pin.sym} 860 -170 0 0 {name=l73 sig_type=std_logic lab=s_x2}
C {lab_pin.sym} 860 -200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {regenerative pair} 820 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Qsh2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -230 0 0 {name=l75 sig_type=std_logic lab=qp}
C {lab_pin.sym} 980 -200 0 0 {name=l76 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 -170 0 0 {name=l77 sig_type=std_logic lab=s_x2}
C {lab_pin.sym} 1020 -200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {regenerative pair} 980 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1160 -200 0 0 {name=Qst
model=npn13G2
spiceprefix=X
Nx=8
}
C {lab_pin.sym} 1180 -230 0 0 {name=l79 sig_type=std_logic lab=s_t}
C {lab_pin.sym} 1140 -200 0 0 {name=l80 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1180 -170 0 0 {name=l81 sig_type=std_logic lab=st_e}
C {lab_pin.sym} 1180 -200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.6 ma latch tail} 1140 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -200 0 0 {name=Rst
w=4u
l=0.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -230 0 0 {name=l83 sig_type=std_logic lab=st_e}
C {lab_pin.sym} 1320 -170 0 0 {name=l84 sig_type=std_logic lab=vss}
T {emitter degeneration, 8 units} 1300 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=Rsl1
w=2u
l=1.119u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -230 0 0 {name=l85 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 1480 -170 0 0 {name=l86 sig_type=std_logic lab=qp}
T {load, 288 mv swing} 1460 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1640 -200 0 0 {name=Rsl2
w=2u
l=1.119u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -230 0 0 {name=l87 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 1640 -170 0 0 {name=l88 sig_type=std_logic lab=qn}
T {load, 288 mv swing} 1620 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=Cw_ip
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l89 sig_type=std_logic lab=ip}
C {lab_pin.sym} 200 30 0 0 {name=l90 sig_type=std_logic lab=vss}
T {output wire, 30 um} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 0 0 0 {name=Cw_in
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 0 {name=l91 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 30 0 0 {name=l92 sig_type=std_logic lab=vss}
T {output wire, 30 um} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=Cw_qp
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 0 {name=l93 sig_type=std_logic lab=qp}
C {lab_pin.sym} 520 30 0 0 {name=l94 sig_type=std_logic lab=vss}
T {output wire, 30 um} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 680 0 0 0 {name=Cw_qn
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 680 -30 0 0 {name=l95 sig_type=std_logic lab=qn}
C {lab_pin.sym} 680 30 0 0 {name=l96 sig_type=std_logic lab=vss}
T {output wire, 30 um} 660 45 0 0 0.15 0.15 {}
