* behavioural stand-ins with the pins of the cells they replace

* oscillator: excess phase integrated in cycles on xph, so that the carrier phase keeps its precision
.subckt osc_fit ep en vtune vss f0=12.8e9 kvco=200e6 vt0=0.6 amp=0.5 vdc=1.0 rout=30 fnom=12.8e9
bfreq vss xph i={f0-fnom}+{kvco}*(v(vtune,vss)-{vt0})
cxph xph vss 1
rxph xph vss 1e15
bp epi vss v={vdc}+{amp}*sin(2*pi*({fnom}*time+v(xph,vss)))
bn eni vss v={vdc}-{amp}*sin(2*pi*({fnom}*time+v(xph,vss)))
rp epi ep {rout}
rn eni en {rout}
.ends osc_fit

.subckt sampler_fit ep en trk trkb hp hn v_half vdd vss chold=50f
cp ep sp 100f
cn en sn 100f
rbp sp v_half 20k
rbn sn v_half 20k
s1 sp hp trk vss sw
s2 sn hn trk vss sw
ch1 hp vss {chold}
ch2 hn vss {chold}
.model sw sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends sampler_fit

.subckt pump_fit hp hn pulse vtune v_preset preset_en trim[2] trim[1] trim[0] vb_pump vdd vss gm=0.16m
bout vtune vss i={gm}*v(hp,hn)*(v(pulse,vss)>0.6 ? 1 : 0)
spre vtune v_preset preset_en vss swp
.model swp sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends pump_fit

.subckt loop_filter_fit vtune vss
r1 vtune zero 3.3k
c1 zero vss 50p
c2 vtune vss 2.5p
.ends loop_filter_fit

.subckt ref_buffer_fit ref trk trkb pulse strobe clk_logic ref_ok vdd vss ts=150p
btrk trk vss v=(v(d0,vss)>0.6 ? 0 : 1.2)
btrkb trkb vss v=(v(d0,vss)>0.6 ? 1.2 : 0)
bpul pulse vss v=((v(d1,vss)>0.6) && (v(d2,vss)<0.6) ? 1.2 : 0)
bstr strobe vss v=((v(d3,vss)>0.6) && (v(d0,vss)>0.6) ? 1.2 : 0)
xd0 ref d0 vss delay_fit td={ts}
xd1 ref d1 vss delay_fit td={ts+100p}
xd2 ref d2 vss delay_fit td={ts+350p}
xd3 ref d3 vss delay_fit td={ts+450p}
rclk clk_logic vss 1meg
rok ref_ok vdd 1k
.ends ref_buffer_fit

.subckt delay_fit in out vss td=100p
r1 in a 1k
c1 a vss {td/1k/0.693}
b1 out vss v=(v(a,vss)>0.6 ? 1.2 : 0)
.ends delay_fit
