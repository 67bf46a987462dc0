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
N -200 -420 -200 -420 {}
N -200 -360 -200 -340 {}
C {lab_pin.sym} -200 -340 0 1 {name=l2 sig_type=std_logic lab=t1}
C {sg13g2_pr/cap_cmim.sym} -100 -310 0 0 {name=Ct1
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -340 -100 -340 {}
N -100 -340 -100 -340 {}
N -100 -280 -100 -270 {}
C {lab_pin.sym} -100 -270 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -310 0 0 {name=Rl1
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -340 -200 -340 {}
N -200 -280 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l4 sig_type=std_logic lab=t2}
C {sg13g2_pr/cap_cmim.sym} -100 -230 0 0 {name=Ct2
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -260 -100 -260 {}
N -100 -260 -100 -260 {}
N -100 -200 -100 -190 {}
C {lab_pin.sym} -100 -190 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -230 0 0 {name=Rl2
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -260 -200 -260 {}
N -200 -200 -200 -180 {}
C {lab_pin.sym} -200 -180 0 1 {name=l6 sig_type=std_logic lab=t3}
C {sg13g2_pr/cap_cmim.sym} -100 -150 0 0 {name=Ct3
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -180 -100 -180 {}
N -100 -180 -100 -180 {}
N -100 -120 -100 -110 {}
C {lab_pin.sym} -100 -110 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=Rl3
w=0.5e-6
l=14.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -180 -200 -180 {}
N -200 -120 -200 -100 {}
C {lab_pin.sym} -200 -100 0 1 {name=l8 sig_type=std_logic lab=t4}
C {sg13g2_pr/cap_cmim.sym} -100 -70 0 0 {name=Ct4
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
N -200 -100 -100 -100 {}
N -100 -100 -100 -100 {}
N -100 -40 -100 -30 {}
C {lab_pin.sym} -100 -30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -70 0 0 {name=Rl4
w=0.5e-6
l=67.84e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 -100 -200 -100 {}
N -200 -40 -200 -20 {}
C {lab_pin.sym} -200 -20 0 1 {name=l10 sig_type=std_logic lab=vss}
T {ladder taps 1.15, 1.00, 0.85, 0.70 v at vdd 1.2 v, decoupled so the ladder stays quiet} -180 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -470 0 0 {name=l11 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 200 -440 0 0 {name=Cp0
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 200 -470 200 -470 {}
N 200 -410 200 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -380 0 0 {name=Mp0
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 200 -380 300 -380 {}
C {lab_pin.sym} 200 -380 0 1 {name=l12 sig_type=std_logic lab=gp0}
N 340 -410 340 -430 {}
N 340 -430 400 -430 {}
N 400 -430 400 -380 {}
N 340 -350 340 -330 {}
N 340 -330 400 -330 {}
N 400 -330 400 -380 {}
N 340 -380 400 -380 {}
N 400 -380 440 -380 {}
C {lab_pin.sym} 440 -380 0 1 {name=l13 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 200 -290 0 0 {name=Rp0
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 -380 200 -320 {}
N 200 -260 200 -230 {}
C {lab_pin.sym} 200 -230 0 0 {name=l14 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 -470 0 0 {name=l15 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 520 -440 0 0 {name=Cp1
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 520 -470 520 -470 {}
N 520 -410 520 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -380 0 0 {name=Mp1
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 520 -380 620 -380 {}
C {lab_pin.sym} 520 -380 0 1 {name=l16 sig_type=std_logic lab=gp1}
N 660 -410 660 -430 {}
N 660 -430 720 -430 {}
N 720 -430 720 -380 {}
N 660 -350 660 -330 {}
N 660 -330 720 -330 {}
N 720 -330 720 -380 {}
N 660 -380 720 -380 {}
N 720 -380 760 -380 {}
C {lab_pin.sym} 760 -380 0 1 {name=l17 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 520 -290 0 0 {name=Rp1
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 520 -380 520 -320 {}
N 520 -260 520 -230 {}
C {lab_pin.sym} 520 -230 0 0 {name=l18 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 -470 0 0 {name=l19 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 840 -440 0 0 {name=Cp2
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 840 -470 840 -470 {}
N 840 -410 840 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -380 0 0 {name=Mp2
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 840 -380 940 -380 {}
C {lab_pin.sym} 840 -380 0 1 {name=l20 sig_type=std_logic lab=gp2}
N 980 -410 980 -430 {}
N 980 -430 1040 -430 {}
N 1040 -430 1040 -380 {}
N 980 -350 980 -330 {}
N 980 -330 1040 -330 {}
N 1040 -330 1040 -380 {}
N 980 -380 1040 -380 {}
N 1040 -380 1080 -380 {}
C {lab_pin.sym} 1080 -380 0 1 {name=l21 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 840 -290 0 0 {name=Rp2
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 840 -380 840 -320 {}
N 840 -260 840 -230 {}
C {lab_pin.sym} 840 -230 0 0 {name=l22 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 -470 0 0 {name=l23 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 1160 -440 0 0 {name=Cp3
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 1160 -470 1160 -470 {}
N 1160 -410 1160 -380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -380 0 0 {name=Mp3
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1160 -380 1260 -380 {}
C {lab_pin.sym} 1160 -380 0 1 {name=l24 sig_type=std_logic lab=gp3}
N 1300 -410 1300 -430 {}
N 1300 -430 1360 -430 {}
N 1360 -430 1360 -380 {}
N 1300 -350 1300 -330 {}
N 1300 -330 1360 -330 {}
N 1360 -330 1360 -380 {}
N 1300 -380 1360 -380 {}
N 1360 -380 1400 -380 {}
C {lab_pin.sym} 1400 -380 0 1 {name=l25 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1160 -290 0 0 {name=Rp3
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1160 -380 1160 -320 {}
N 1160 -260 1160 -230 {}
C {lab_pin.sym} 1160 -230 0 0 {name=l26 sig_type=std_logic lab=t4}
T {coupling 4.2e-6 sets the kvco share, bias rppd keeps the pole above 80 mhz} 200 -520 0 0 0.2 0.2 {}
T {slices on staggered taps, d, s and bulk on vtune inside the isolated p-well; plain model since the rf form stops the first step at the fast corner} 200 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 230 0 0 {name=l27 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=Cn0
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 200 230 200 230 {}
N 200 290 200 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=Mn0
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 200 320 300 320 {}
C {lab_pin.sym} 200 320 0 1 {name=l28 sig_type=std_logic lab=gn0}
N 340 290 340 270 {}
N 340 270 400 270 {}
N 400 270 400 320 {}
N 340 350 340 370 {}
N 340 370 400 370 {}
N 400 370 400 320 {}
N 340 320 400 320 {}
N 400 320 440 320 {}
C {lab_pin.sym} 440 320 0 1 {name=l29 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 200 410 0 0 {name=Rn0
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 200 320 200 380 {}
N 200 440 200 470 {}
C {lab_pin.sym} 200 470 0 0 {name=l30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 230 0 0 {name=l31 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=Cn1
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 520 230 520 230 {}
N 520 290 520 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=Mn1
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 520 320 620 320 {}
C {lab_pin.sym} 520 320 0 1 {name=l32 sig_type=std_logic lab=gn1}
N 660 290 660 270 {}
N 660 270 720 270 {}
N 720 270 720 320 {}
N 660 350 660 370 {}
N 660 370 720 370 {}
N 720 370 720 320 {}
N 660 320 720 320 {}
N 720 320 760 320 {}
C {lab_pin.sym} 760 320 0 1 {name=l33 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 520 410 0 0 {name=Rn1
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 520 320 520 380 {}
N 520 440 520 470 {}
C {lab_pin.sym} 520 470 0 0 {name=l34 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 230 0 0 {name=l35 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=Cn2
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 840 230 840 230 {}
N 840 290 840 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=Mn2
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 840 320 940 320 {}
C {lab_pin.sym} 840 320 0 1 {name=l36 sig_type=std_logic lab=gn2}
N 980 290 980 270 {}
N 980 270 1040 270 {}
N 1040 270 1040 320 {}
N 980 350 980 370 {}
N 980 370 1040 370 {}
N 1040 370 1040 320 {}
N 980 320 1040 320 {}
N 1040 320 1080 320 {}
C {lab_pin.sym} 1080 320 0 1 {name=l37 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 840 410 0 0 {name=Rn2
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 840 320 840 380 {}
N 840 440 840 470 {}
C {lab_pin.sym} 840 470 0 0 {name=l38 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 230 0 0 {name=l39 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=Cn3
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X}
N 1160 230 1160 230 {}
N 1160 290 1160 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=Mn3
l=1u
w=1u
ng=1
m=1
model="sg13_lv_nmos rfmode=0"
spiceprefix=X}
N 1160 320 1260 320 {}
C {lab_pin.sym} 1160 320 0 1 {name=l40 sig_type=std_logic lab=gn3}
N 1300 290 1300 270 {}
N 1300 270 1360 270 {}
N 1360 270 1360 320 {}
N 1300 350 1300 370 {}
N 1300 370 1360 370 {}
N 1360 370 1360 320 {}
N 1300 320 1360 320 {}
N 1360 320 1400 320 {}
C {lab_pin.sym} 1400 320 0 1 {name=l41 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1160 410 0 0 {name=Rn3
w=0.5e-6
l=19.19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1160 320 1160 380 {}
N 1160 440 1160 470 {}
C {lab_pin.sym} 1160 470 0 0 {name=l42 sig_type=std_logic lab=t4}
T {coupling 4.2e-6 sets the kvco share, bias rppd keeps the pole above 80 mhz} 200 180 0 0 0.2 0.2 {}
T {slices on staggered taps, d, s and bulk on vtune inside the isolated p-well; plain model since the rf form stops the first step at the fast corner} 200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1600 -100 0 0 {name=D1
model=isolbox
l=12e-6
w=12e-6
spiceprefix=X}
N 1600 -160 1600 -200 {}
C {lab_pin.sym} 1600 -200 0 0 {name=l43 sig_type=std_logic lab=vtune}
N 1600 -100 1680 -100 {}
C {lab_pin.sym} 1680 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1600 -40 1600 0 {}
C {lab_pin.sym} 1600 0 0 0 {name=l45 sig_type=std_logic lab=vss}
T {p-well of the slices on vtune, n-well on vdd keeps its diode reversed} 1620 -230 0 0 0.2 0.2 {}
