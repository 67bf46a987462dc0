v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -760 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -720 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -680 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -640 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -600 0 0 {name=p5 lab=vb_tail}
C {iopin.sym} -200 -560 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 -520 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=on}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair} 180 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 360 -600 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -630 0 0 {name=l5 sig_type=std_logic lab=op}
C {lab_pin.sym} 340 -600 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 -570 0 0 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 380 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair} 340 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 -600 0 0 {name=Qt
model=npn13G2
spiceprefix=X
Nx=7
}
C {lab_pin.sym} 540 -630 0 0 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} 500 -600 0 0 {name=l10 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 540 -570 0 0 {name=l11 sig_type=std_logic lab=t_e}
C {lab_pin.sym} 540 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.4 ma switching tail} 500 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 -600 0 0 {name=Rt
w=3.5u
l=0.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -630 0 0 {name=l13 sig_type=std_logic lab=t_e}
C {lab_pin.sym} 680 -570 0 0 {name=l14 sig_type=std_logic lab=vss}
T {emitter degeneration, 7 units} 660 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -600 0 0 {name=R1
w=2u
l=1.659u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -630 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 -570 0 0 {name=l16 sig_type=std_logic lab=op}
T {load, 350 mv swing} 820 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=R2
w=2u
l=1.659u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -630 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1000 -570 0 0 {name=l18 sig_type=std_logic lab=on}
T {load, 350 mv swing} 980 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1160 -600 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 1180 -630 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1140 -600 0 0 {name=l20 sig_type=std_logic lab=op}
C {lab_pin.sym} 1180 -570 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {follower drives spine load} 1140 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1320 -600 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 1340 -630 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 -600 0 0 {name=l24 sig_type=std_logic lab=on}
C {lab_pin.sym} 1340 -570 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {follower drives spine load} 1300 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1480 -600 0 0 {name=Qfp
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1500 -630 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 -600 0 0 {name=l28 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1500 -570 0 0 {name=l29 sig_type=std_logic lab=fp_e}
C {lab_pin.sym} 1500 -600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {follower sink, kicked on falling edge} 1460 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1640 -600 0 0 {name=Rfp
w=3u
l=0.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -630 0 0 {name=l31 sig_type=std_logic lab=fp_e}
C {lab_pin.sym} 1640 -570 0 0 {name=l32 sig_type=std_logic lab=vss}
T {emitter degeneration, 6 units} 1620 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Qfn
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 220 -430 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 220 -370 0 0 {name=l35 sig_type=std_logic lab=fn_e}
C {lab_pin.sym} 220 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {follower sink, kicked on falling edge} 180 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=Rfn
w=3u
l=0.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 -430 0 0 {name=l37 sig_type=std_logic lab=fn_e}
C {lab_pin.sym} 360 -370 0 0 {name=l38 sig_type=std_logic lab=vss}
T {emitter degeneration, 6 units} 340 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=Rsp
w=0.5u
l=3.62u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -430 0 0 {name=l39 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 520 -370 0 0 {name=l40 sig_type=std_logic lab=sbp}
T {sink bias feed, small base drop} 500 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 -400 0 0 {name=Rsn
w=0.5u
l=3.62u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -430 0 0 {name=l41 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 680 -370 0 0 {name=l42 sig_type=std_logic lab=sbn}
T {sink bias feed, small base drop} 660 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=Csp
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 -430 0 0 {name=l43 sig_type=std_logic lab=on}
C {lab_pin.sym} 840 -370 0 0 {name=l44 sig_type=std_logic lab=sbp}
T {kick from opposite phase} 820 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=Csn
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -430 0 0 {name=l45 sig_type=std_logic lab=op}
C {lab_pin.sym} 1000 -370 0 0 {name=l46 sig_type=std_logic lab=sbn}
T {kick from opposite phase} 980 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -400 0 0 {name=Cw1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1160 -430 0 0 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 1160 -370 0 0 {name=l48 sig_type=std_logic lab=vss}
T {follower base wire} 1140 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -400 0 0 {name=Cw2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1320 -430 0 0 {name=l49 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 -370 0 0 {name=l50 sig_type=std_logic lab=vss}
T {follower base wire} 1300 -355 0 0 0.15 0.15 {}
