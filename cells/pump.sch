v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 40 -900 120 -900 {}
N 40 -470 660 -470 {}
N 40 -440 860 -440 {}
N 40 0 120 0 {}
N 50 -660 80 -660 {}
N 80 -700 80 -660 {}
N 80 -660 80 -620 {}
N 120 -900 120 -730 {}
N 120 -900 240 -900 {}
N 120 -730 120 -700 {}
N 120 -670 120 -660 {}
N 120 -660 120 -650 {}
N 120 -660 150 -660 {}
N 120 -620 120 -590 {}
N 120 -590 120 0 {}
N 120 0 240 0 {}
N 150 -860 150 -660 {}
N 150 -860 1500 -860 {}
N 170 -660 200 -660 {}
N 200 -700 200 -660 {}
N 200 -660 200 -620 {}
N 240 -900 240 -730 {}
N 240 -900 360 -900 {}
N 240 -730 240 -700 {}
N 240 -670 240 -660 {}
N 240 -660 240 -650 {}
N 240 -660 270 -660 {}
N 240 -620 240 -590 {}
N 240 -590 240 0 {}
N 240 0 360 0 {}
N 270 -870 270 -660 {}
N 270 -870 1240 -870 {}
N 290 -660 320 -660 {}
N 320 -700 320 -660 {}
N 320 -660 320 -620 {}
N 360 -900 360 -730 {}
N 360 -900 540 -900 {}
N 360 -730 360 -700 {}
N 360 -670 360 -660 {}
N 360 -660 360 -650 {}
N 360 -660 390 -660 {}
N 360 -620 360 -590 {}
N 360 -590 360 0 {}
N 360 0 540 0 {}
N 390 -880 390 -660 {}
N 390 -880 980 -880 {}
N 460 -270 500 -270 {}
N 480 -740 480 -690 {}
N 480 -740 500 -740 {}
N 480 -690 540 -690 {}
N 540 -900 540 -850 {}
N 540 -900 760 -900 {}
N 540 -850 540 -820 {}
N 540 -790 540 -770 {}
N 540 -770 540 -740 {}
N 540 -710 540 -690 {}
N 540 -690 540 -300 {}
N 540 -690 720 -690 {}
N 540 -270 540 -240 {}
N 540 -240 540 0 {}
N 540 0 1780 0 {}
N 660 -620 660 -470 {}
N 660 -470 920 -470 {}
N 700 -670 700 -650 {}
N 700 -670 760 -670 {}
N 700 -650 700 -620 {}
N 700 -590 700 -540 {}
N 700 -540 960 -540 {}
N 720 -740 720 -690 {}
N 720 -690 980 -690 {}
N 760 -900 760 -850 {}
N 760 -900 1020 -900 {}
N 760 -850 760 -820 {}
N 760 -790 760 -770 {}
N 760 -770 760 -740 {}
N 760 -710 760 -670 {}
N 760 -670 820 -670 {}
N 820 -670 820 -650 {}
N 820 -650 820 -620 {}
N 820 -590 820 -510 {}
N 820 -510 1080 -510 {}
N 860 -620 860 -440 {}
N 860 -440 1120 -440 {}
N 920 -620 920 -470 {}
N 920 -470 1180 -470 {}
N 960 -670 960 -650 {}
N 960 -670 1020 -670 {}
N 960 -650 960 -620 {}
N 960 -590 960 -540 {}
N 960 -540 1220 -540 {}
N 980 -880 980 -820 {}
N 980 -740 980 -690 {}
N 980 -690 1240 -690 {}
N 1020 -900 1020 -850 {}
N 1020 -900 1280 -900 {}
N 1020 -850 1020 -820 {}
N 1020 -790 1020 -770 {}
N 1020 -770 1020 -740 {}
N 1020 -710 1020 -670 {}
N 1020 -670 1080 -670 {}
N 1080 -670 1080 -650 {}
N 1080 -650 1080 -620 {}
N 1080 -590 1080 -510 {}
N 1080 -510 1340 -510 {}
N 1120 -620 1120 -440 {}
N 1120 -440 1380 -440 {}
N 1180 -620 1180 -470 {}
N 1180 -470 1440 -470 {}
N 1220 -670 1220 -650 {}
N 1220 -670 1280 -670 {}
N 1220 -650 1220 -620 {}
N 1220 -590 1220 -540 {}
N 1220 -540 1480 -540 {}
N 1240 -870 1240 -820 {}
N 1240 -740 1240 -690 {}
N 1240 -690 1500 -690 {}
N 1280 -900 1280 -850 {}
N 1280 -900 1540 -900 {}
N 1280 -850 1280 -820 {}
N 1280 -790 1280 -770 {}
N 1280 -770 1280 -740 {}
N 1280 -710 1280 -670 {}
N 1280 -670 1340 -670 {}
N 1340 -670 1340 -650 {}
N 1340 -650 1340 -620 {}
N 1340 -590 1340 -510 {}
N 1340 -510 1600 -510 {}
N 1380 -620 1380 -440 {}
N 1380 -440 1640 -440 {}
N 1440 -620 1440 -470 {}
N 1480 -670 1480 -650 {}
N 1480 -670 1540 -670 {}
N 1480 -650 1480 -620 {}
N 1480 -590 1480 -540 {}
N 1480 -540 1780 -540 {}
N 1500 -860 1500 -820 {}
N 1500 -740 1500 -690 {}
N 1540 -900 1540 -850 {}
N 1540 -900 1920 -900 {}
N 1540 -850 1540 -820 {}
N 1540 -790 1540 -770 {}
N 1540 -770 1540 -740 {}
N 1540 -710 1540 -670 {}
N 1540 -670 1600 -670 {}
N 1600 -670 1600 -650 {}
N 1600 -650 1600 -620 {}
N 1600 -590 1600 -510 {}
N 1600 -510 1960 -510 {}
N 1640 -620 1640 -440 {}
N 1780 -540 1780 -360 {}
N 1780 -360 1780 -330 {}
N 1780 -360 1850 -360 {}
N 1780 -300 1780 -270 {}
N 1780 -270 1780 0 {}
N 1780 0 1920 0 {}
N 1820 -300 1850 -300 {}
N 1850 -360 1850 -300 {}
N 1850 -300 1880 -300 {}
N 1920 -900 1920 -870 {}
N 1920 -900 2080 -900 {}
N 1920 -870 1920 -840 {}
N 1920 -810 1920 -790 {}
N 1920 -730 1920 -700 {}
N 1920 -700 1920 -330 {}
N 1920 -700 1990 -700 {}
N 1920 -300 1920 -270 {}
N 1920 -270 1920 0 {}
N 1920 0 1960 0 {}
N 1960 -760 1990 -760 {}
N 1960 -510 1960 -360 {}
N 1960 -360 1960 -330 {}
N 1960 -360 2020 -360 {}
N 1960 -270 1960 -230 {}
N 1960 -200 1960 -170 {}
N 1960 -170 1960 0 {}
N 1960 0 2080 0 {}
N 1990 -760 1990 -700 {}
N 1990 -760 2040 -760 {}
N 2000 -300 2020 -300 {}
N 2020 -880 2020 -840 {}
N 2020 -880 2300 -880 {}
N 2020 -840 2040 -840 {}
N 2020 -360 2020 -300 {}
N 2020 -300 2040 -300 {}
N 2020 -200 2020 -150 {}
N 2020 -200 2040 -200 {}
N 2020 -150 2420 -150 {}
N 2080 -900 2080 -870 {}
N 2080 -900 2260 -900 {}
N 2080 -870 2080 -840 {}
N 2080 -810 2080 -790 {}
N 2080 -730 2080 -520 {}
N 2080 -520 2080 -330 {}
N 2080 -520 2620 -520 {}
N 2080 -270 2080 -230 {}
N 2080 -200 2080 -170 {}
N 2080 -170 2080 0 {}
N 2080 0 2260 0 {}
N 2150 -660 2190 -660 {}
N 2190 -660 2190 -320 {}
N 2190 -660 2220 -660 {}
N 2190 -320 2420 -320 {}
N 2220 -700 2220 -660 {}
N 2220 -660 2220 -620 {}
N 2260 -900 2260 -730 {}
N 2260 -900 2780 -900 {}
N 2260 -730 2260 -700 {}
N 2260 -670 2260 -660 {}
N 2260 -660 2260 -650 {}
N 2260 -660 2300 -660 {}
N 2260 -620 2260 -590 {}
N 2260 -590 2260 0 {}
N 2260 0 2780 0 {}
N 2300 -880 2300 -660 {}
N 2400 -290 2400 -270 {}
N 2400 -290 2420 -290 {}
N 2400 -210 2400 -190 {}
N 2400 -190 2420 -190 {}
N 2420 -320 2420 -290 {}
N 2420 -290 2440 -290 {}
N 2420 -190 2420 -150 {}
N 2420 -190 2440 -190 {}
N 2440 -290 2440 -270 {}
N 2440 -210 2440 -190 {}
N 2500 -440 2540 -440 {}
N 2540 -720 2540 -440 {}
N 2540 -720 2740 -720 {}
N 2540 -440 2580 -440 {}
N 2620 -520 2620 -470 {}
N 2620 -520 2680 -520 {}
N 2620 -410 2620 -380 {}
N 2620 -380 2650 -380 {}
N 2650 -380 2650 -330 {}
N 2650 -380 2680 -380 {}
N 2680 -520 2680 -470 {}
N 2680 -520 2880 -520 {}
N 2680 -410 2680 -380 {}
N 2720 -440 2740 -440 {}
N 2740 -760 2740 -720 {}
N 2740 -720 2740 -680 {}
N 2740 -600 2740 -440 {}
N 2740 -600 2820 -600 {}
N 2780 -900 2780 -790 {}
N 2780 -790 2780 -760 {}
N 2780 -730 2780 -720 {}
N 2780 -720 2780 -710 {}
N 2780 -720 2820 -720 {}
N 2780 -680 2780 -650 {}
N 2780 -650 2780 0 {}
N 2820 -720 2820 -600 {}
T {trim inverters, slice on while its bit is high} 60 -560 0 0 0.2 0.2 {}
T {always on, same drop as the slice switches} 300 -1020 0 0 0.2 0.2 {}
T {reference diode, 32 tail fingers} 300 -1000 0 0 0.2 0.2 {}
T {reference current, 2 fingers of 1 um} 380 -200 0 0 0.2 0.2 {}
T {base slice, 2.2 units for the mirror compression} 640 -990 0 0 0.2 0.2 {}
T {trim[0] slice, 1 unit} 900 -990 0 0 0.2 0.2 {}
T {trim[1] slice, 2 units} 1160 -990 0 0 0.2 0.2 {}
T {trim[2] slice, 4 units} 1420 -990 0 0 0.2 0.2 {}
T {a unit is a 4 um switch, 5 tail fingers of 9/3 um and a 0.32/0.13 um pair} 700 -1050 0 0 0.2 0.2 {}
T {tails wide and long, saturated with hp and hn up to 0.45 v at slow} 700 -1030 0 0 0.2 0.2 {}
T {pair at minimum l for a low vgs, 0.6 of the gate area of the 0.2 um pair} 700 -1010 0 0 0.2 0.2 {}
T {mirrors, short for speed} 1700 -230 0 0 0.2 0.2 {}
T {sink of the hn side current, 3/4 of m4 for kd} 2100 -320 0 0 0.2 0.2 {}
T {always on, matches ms6 in m4} 1760 -130 0 0 0.2 0.2 {}
T {pulse switch in the source, 3/4 of ms4} 2100 -210 0 0 0.2 0.2 {}
T {source of the hp side current, 3/4 of m7 for kd} 2100 -780 0 0 0.2 0.2 {}
T {always on, matches ms8 in m7} 1640 -820 0 0 0.2 0.2 {}
T {pulse switch in the source, 3/4 of ms7} 2100 -850 0 0 0.2 0.2 {}
T {pulse inverter} 2320 -640 0 0 0.2 0.2 {}
T {always on, delay of the pulse inverter} 2500 -250 0 0 0.2 0.2 {}
T {16 um, its charge offsets the pmos at release} 2380 -400 0 0 0.2 0.2 {}
T {passes levels near 0.9 v} 2760 -460 0 0 0.2 0.2 {}
T {preset_en inverter} 2840 -700 0 0 0.2 0.2 {}
C {ipin.sym} 40 -470 0 0 {name=p1 lab=hp}
C {ipin.sym} 40 -440 0 0 {name=p2 lab=hn}
C {ipin.sym} 2150 -660 0 0 {name=p3 lab=pulse}
C {iopin.sym} 2880 -520 0 0 {name=p4 lab=vtune}
C {ipin.sym} 2650 -330 3 0 {name=p5 lab=v_preset}
C {ipin.sym} 2500 -440 0 0 {name=p6 lab=preset_en}
C {ipin.sym} 40 -780 0 0 {name=p7 lab=trim[2:0]}
C {ipin.sym} 460 -270 0 0 {name=p8 lab=vb_pump}
C {iopin.sym} 40 -900 0 1 {name=p9 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MI2P
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -620 0 0 {name=MI2N
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 50 -660 0 0 {name=l1 sig_type=std_logic lab=trim[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -700 0 0 {name=MI1P
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -620 0 0 {name=MI1N
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -660 0 0 {name=l2 sig_type=std_logic lab=trim[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -700 0 0 {name=MI0P
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -620 0 0 {name=MI0N
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 290 -660 0 0 {name=l3 sig_type=std_logic lab=trim[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -820 0 0 {name=MRS
l=0.13e-6
w=28e-6
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -740 0 0 {name=MR
l=3e-6
w=288e-6
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -270 0 0 {name=MU
l=2e-6
w=2e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -820 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -820 0 0 {name=MSB
l=0.13e-6
w=8.8e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -740 0 0 {name=MTB
l=3e-6
w=99e-6
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -620 0 0 {name=M1B
l=0.13e-6
w=0.704e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -620 0 1 {name=M2B
l=0.13e-6
w=0.704e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -820 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -820 0 0 {name=MS0
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -740 0 0 {name=MT0
l=3e-6
w=45e-6
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -620 0 0 {name=M10
l=0.13e-6
w=0.32e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -620 0 1 {name=M20
l=0.13e-6
w=0.32e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -820 0 0 {name=MS1
l=0.13e-6
w=8e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -740 0 0 {name=MT1
l=3e-6
w=90e-6
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -620 0 0 {name=M11
l=0.13e-6
w=0.64e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -620 0 1 {name=M21
l=0.13e-6
w=0.64e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -820 0 0 {name=MS2
l=0.13e-6
w=16e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -740 0 0 {name=MT2
l=3e-6
w=180e-6
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -620 0 0 {name=M12
l=0.13e-6
w=1.28e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -620 0 1 {name=M22
l=0.13e-6
w=1.28e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 1 {name=M3
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=M5
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -300 0 1 {name=M4
l=0.3e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -300 0 0 {name=M6
l=0.3e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -200 0 1 {name=MS4
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -200 0 0 {name=MS6
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -760 0 1 {name=M7
l=0.3e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -760 0 0 {name=M8
l=0.3e-6
w=3e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -760 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -760 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -840 0 0 {name=MS7
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -840 0 0 {name=MS8
l=0.13e-6
w=3e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -840 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -700 0 0 {name=MIP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -620 0 0 {name=MIN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -240 0 0 {name=MDLN
l=0.13e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -240 0 1 {name=MDLP
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 -240 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -240 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -240 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -440 0 0 {name=MP
l=0.13e-6
w=16e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -440 0 1 {name=MPP
l=0.13e-6
w=24e-6
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -440 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -440 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -760 0 0 {name=MIPE
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -680 0 0 {name=MINE
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
