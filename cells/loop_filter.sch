v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3.3 kohm zero, w 1u} 160 -650 0 0 0.2 0.2 {}
T {50 pF integrating, 1.5 fF/um2} 420 -650 0 0 0.2 0.2 {}
T {2.5 pF ripple, c1/c2 = 20} 680 -650 0 0 0.2 0.2 {}
T {vtune wire, 30 um of metal3} 940 -650 0 0 0.2 0.2 {}
C {iopin.sym} 0 -1000 0 0 {name=p1 lab=vtune}
C {iopin.sym} 0 -960 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R1
w=1e-6
l=12.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -730 0 0 {name=l1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 200 -670 0 0 {name=l2 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 460 -700 0 0 {name=C1
model=cap_cmim
w=182.5e-6
l=182.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 460 -730 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 460 -670 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -700 0 0 {name=C2
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 -670 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -700 0 0 {name=CW model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 980 -730 0 0 {name=l7 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 980 -670 0 0 {name=l8 sig_type=std_logic lab=vss}
