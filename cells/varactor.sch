v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ep}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vtune}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -200 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -200 -390 0 0 {name=Rl0
w=0.5e-6
l=4.59e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -360 -200 -340 {}
C {lab_pin.sym} -200 -340 0 1 {name=l2 sig_type=std_logic lab=t1}
C {sg13g2_pr/cap_cmim.sym} -100 -310 0 0 {name=Ct1
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -340 -100 -340 {}
N -100 -280 -100 -270 {}
C {lab_pin.sym} -100 -270 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -310 0 0 {name=Rl1
w=0.5e-6
l=12.37e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -280 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l4 sig_type=std_logic lab=t2}
C {sg13g2_pr/cap_cmim.sym} -100 -230 0 0 {name=Ct2
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -260 -100 -260 {}
N -100 -200 -100 -190 {}
C {lab_pin.sym} -100 -190 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -230 0 0 {name=Rl2
w=0.5e-6
l=12.37e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -200 -200 -180 {}
C {lab_pin.sym} -200 -180 0 1 {name=l6 sig_type=std_logic lab=t3}
C {sg13g2_pr/cap_cmim.sym} -100 -150 0 0 {name=Ct3
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -180 -100 -180 {}
N -100 -120 -100 -110 {}
C {lab_pin.sym} -100 -110 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=Rl3
w=0.5e-6
l=12.37e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -120 -200 -100 {}
C {lab_pin.sym} -200 -100 0 1 {name=l8 sig_type=std_logic lab=t4}
C {sg13g2_pr/cap_cmim.sym} -100 -70 0 0 {name=Ct4
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -100 -100 -100 {}
N -100 -40 -100 -30 {}
C {lab_pin.sym} -100 -30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -70 0 0 {name=Rl4
w=0.5e-6
l=12.37e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -40 -200 -20 {}
C {lab_pin.sym} -200 -20 0 1 {name=l10 sig_type=std_logic lab=t5}
C {sg13g2_pr/cap_cmim.sym} -100 10 0 0 {name=Ct5
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -20 -100 -20 {}
N -100 40 -100 50 {}
C {lab_pin.sym} -100 50 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 10 0 0 {name=Rl5
w=0.5e-6
l=61.02e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 40 -200 60 {}
C {lab_pin.sym} -200 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ladder taps 1.15, 1.02, 0.89, 0.76, 0.63 v at vdd 1.2 v, 0.13 v apart, each decoupled by 18.26 um cap_cmim so the ladder stays quiet} -180 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -470 0 0 {name=l13 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 200 -440 0 0 {name=Cp0
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 200 -410 200 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -380 0 0 {name=Mp0
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 200 -380 300 -380 {}
C {lab_pin.sym} 200 -380 0 1 {name=l14 sig_type=std_logic lab=gp0}
N 340 -410 340 -430 {}
N 340 -430 400 -430 {}
N 400 -430 400 -380 {}
N 340 -350 340 -330 {}
N 340 -330 400 -330 {}
N 400 -330 400 -380 {}
N 340 -380 400 -380 {}
N 400 -380 440 -380 {}
C {lab_pin.sym} 440 -380 0 1 {name=l15 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 200 -290 0 0 {name=Rp0
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 -380 200 -320 {}
N 200 -260 200 -230 {}
C {lab_pin.sym} 200 -230 0 0 {name=l16 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 -470 0 0 {name=l17 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 520 -440 0 0 {name=Cp1
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 520 -410 520 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -380 0 0 {name=Mp1
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 520 -380 620 -380 {}
C {lab_pin.sym} 520 -380 0 1 {name=l18 sig_type=std_logic lab=gp1}
N 660 -410 660 -430 {}
N 660 -430 720 -430 {}
N 720 -430 720 -380 {}
N 660 -350 660 -330 {}
N 660 -330 720 -330 {}
N 720 -330 720 -380 {}
N 660 -380 720 -380 {}
N 720 -380 760 -380 {}
C {lab_pin.sym} 760 -380 0 1 {name=l19 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 520 -290 0 0 {name=Rp1
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 520 -380 520 -320 {}
N 520 -260 520 -230 {}
C {lab_pin.sym} 520 -230 0 0 {name=l20 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 -470 0 0 {name=l21 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 840 -440 0 0 {name=Cp2
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 840 -410 840 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -380 0 0 {name=Mp2
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 840 -380 940 -380 {}
C {lab_pin.sym} 840 -380 0 1 {name=l22 sig_type=std_logic lab=gp2}
N 980 -410 980 -430 {}
N 980 -430 1040 -430 {}
N 1040 -430 1040 -380 {}
N 980 -350 980 -330 {}
N 980 -330 1040 -330 {}
N 1040 -330 1040 -380 {}
N 980 -380 1040 -380 {}
N 1040 -380 1080 -380 {}
C {lab_pin.sym} 1080 -380 0 1 {name=l23 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 840 -290 0 0 {name=Rp2
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 840 -380 840 -320 {}
N 840 -260 840 -230 {}
C {lab_pin.sym} 840 -230 0 0 {name=l24 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 -470 0 0 {name=l25 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 1160 -440 0 0 {name=Cp3
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 1160 -410 1160 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -380 0 0 {name=Mp3
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1160 -380 1260 -380 {}
C {lab_pin.sym} 1160 -380 0 1 {name=l26 sig_type=std_logic lab=gp3}
N 1300 -410 1300 -430 {}
N 1300 -430 1360 -430 {}
N 1360 -430 1360 -380 {}
N 1300 -350 1300 -330 {}
N 1300 -330 1360 -330 {}
N 1360 -330 1360 -380 {}
N 1300 -380 1360 -380 {}
N 1360 -380 1400 -380 {}
C {lab_pin.sym} 1400 -380 0 1 {name=l27 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1160 -290 0 0 {name=Rp3
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1160 -380 1160 -320 {}
N 1160 -260 1160 -230 {}
C {lab_pin.sym} 1160 -230 0 0 {name=l28 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1480 -470 0 0 {name=l29 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 1480 -440 0 0 {name=Cp4
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 1480 -410 1480 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -380 0 0 {name=Mp4
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1480 -380 1580 -380 {}
C {lab_pin.sym} 1480 -380 0 1 {name=l30 sig_type=std_logic lab=gp4}
N 1620 -410 1620 -430 {}
N 1620 -430 1680 -430 {}
N 1680 -430 1680 -380 {}
N 1620 -350 1620 -330 {}
N 1620 -330 1680 -330 {}
N 1680 -330 1680 -380 {}
N 1620 -380 1680 -380 {}
N 1680 -380 1720 -380 {}
C {lab_pin.sym} 1720 -380 0 1 {name=l31 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1480 -290 0 0 {name=Rp4
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1480 -380 1480 -320 {}
N 1480 -260 1480 -230 {}
C {lab_pin.sym} 1480 -230 0 0 {name=l32 sig_type=std_logic lab=t5}
T {3.95 um coupling (24 fF) against the 0.9 um slice keeps the gate swing between two thirds and seven eighths of the emitter swing; 21.3 um rppd (11 kohm) keeps the bias pole near 400 mhz} 200 -520 0 0 0.2 0.2 {}
T {five 0.9 um slices on taps 0.13 v apart give about 200 mhz/v, flat within 15% over vtune 0.45 to 0.75 v, at 0.45 v a side; d, s and bulk on vtune inside the isolated p-well; plain model since the rf form stops the first step at the fast corner} 200 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 230 0 0 {name=l33 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=Cn0
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 200 290 200 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=Mn0
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 200 320 300 320 {}
C {lab_pin.sym} 200 320 0 1 {name=l34 sig_type=std_logic lab=gn0}
N 340 290 340 270 {}
N 340 270 400 270 {}
N 400 270 400 320 {}
N 340 350 340 370 {}
N 340 370 400 370 {}
N 400 370 400 320 {}
N 340 320 400 320 {}
N 400 320 440 320 {}
C {lab_pin.sym} 440 320 0 1 {name=l35 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 200 410 0 0 {name=Rn0
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 320 200 380 {}
N 200 440 200 470 {}
C {lab_pin.sym} 200 470 0 0 {name=l36 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 230 0 0 {name=l37 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=Cn1
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 520 290 520 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=Mn1
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 520 320 620 320 {}
C {lab_pin.sym} 520 320 0 1 {name=l38 sig_type=std_logic lab=gn1}
N 660 290 660 270 {}
N 660 270 720 270 {}
N 720 270 720 320 {}
N 660 350 660 370 {}
N 660 370 720 370 {}
N 720 370 720 320 {}
N 660 320 720 320 {}
N 720 320 760 320 {}
C {lab_pin.sym} 760 320 0 1 {name=l39 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 520 410 0 0 {name=Rn1
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 520 320 520 380 {}
N 520 440 520 470 {}
C {lab_pin.sym} 520 470 0 0 {name=l40 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 230 0 0 {name=l41 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=Cn2
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 840 290 840 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=Mn2
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 840 320 940 320 {}
C {lab_pin.sym} 840 320 0 1 {name=l42 sig_type=std_logic lab=gn2}
N 980 290 980 270 {}
N 980 270 1040 270 {}
N 1040 270 1040 320 {}
N 980 350 980 370 {}
N 980 370 1040 370 {}
N 1040 370 1040 320 {}
N 980 320 1040 320 {}
N 1040 320 1080 320 {}
C {lab_pin.sym} 1080 320 0 1 {name=l43 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 840 410 0 0 {name=Rn2
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 840 320 840 380 {}
N 840 440 840 470 {}
C {lab_pin.sym} 840 470 0 0 {name=l44 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 230 0 0 {name=l45 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=Cn3
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 1160 290 1160 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=Mn3
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1160 320 1260 320 {}
C {lab_pin.sym} 1160 320 0 1 {name=l46 sig_type=std_logic lab=gn3}
N 1300 290 1300 270 {}
N 1300 270 1360 270 {}
N 1360 270 1360 320 {}
N 1300 350 1300 370 {}
N 1300 370 1360 370 {}
N 1360 370 1360 320 {}
N 1300 320 1360 320 {}
N 1360 320 1400 320 {}
C {lab_pin.sym} 1400 320 0 1 {name=l47 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1160 410 0 0 {name=Rn3
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1160 320 1160 380 {}
N 1160 440 1160 470 {}
C {lab_pin.sym} 1160 470 0 0 {name=l48 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1480 230 0 0 {name=l49 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 1480 260 0 0 {name=Cn4
model=cap_cmim
w=3.95e-6
l=3.95e-6
m=1
spiceprefix=X}
N 1480 290 1480 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=Mn4
l=1u
w=0.9u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1480 320 1580 320 {}
C {lab_pin.sym} 1480 320 0 1 {name=l50 sig_type=std_logic lab=gn4}
N 1620 290 1620 270 {}
N 1620 270 1680 270 {}
N 1680 270 1680 320 {}
N 1620 350 1620 370 {}
N 1620 370 1680 370 {}
N 1680 370 1680 320 {}
N 1620 320 1680 320 {}
N 1680 320 1720 320 {}
C {lab_pin.sym} 1720 320 0 1 {name=l51 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1480 410 0 0 {name=Rn4
w=0.5e-6
l=21.30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1480 320 1480 380 {}
N 1480 440 1480 470 {}
C {lab_pin.sym} 1480 470 0 0 {name=l52 sig_type=std_logic lab=t5}
T {3.95 um coupling (24 fF) against the 0.9 um slice keeps the gate swing between two thirds and seven eighths of the emitter swing; 21.3 um rppd (11 kohm) keeps the bias pole near 400 mhz} 200 180 0 0 0.2 0.2 {}
T {five 0.9 um slices on taps 0.13 v apart give about 200 mhz/v, flat within 15% over vtune 0.45 to 0.75 v, at 0.45 v a side; d, s and bulk on vtune inside the isolated p-well; plain model since the rf form stops the first step at the fast corner} 200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1900 -100 0 0 {name=D1
model=isolbox
l=12e-6
w=12e-6
spiceprefix=X}
N 1900 -160 1900 -200 {}
C {lab_pin.sym} 1900 -200 0 0 {name=l53 sig_type=std_logic lab=vtune}
N 1900 -100 1980 -100 {}
C {lab_pin.sym} 1980 -100 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1900 -40 1900 0 {}
C {lab_pin.sym} 1900 0 0 0 {name=l55 sig_type=std_logic lab=vss}
T {p-well of the slices on vtune, n-well on vdd keeps its diode reversed} 1920 -230 0 0 0.2 0.2 {}
