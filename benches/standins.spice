* behavioural oscillator for the fitted settling run, fitted from the whole transistor deck

* excess phase integrated in cycles on xph, so that the carrier phase keeps its precision
.subckt osc_fit ep en vtune vss f0=12.8e9 kvco=200e6 vt0=0.6 amp=0.5 vdc=1.0 rout=30 fnom=12.8e9
bfreq vss xph i={f0-fnom}+{kvco}*(v(vtune,vss)-{vt0})
cxph xph vss 1
rxph xph vss 1e15
bp epi vss v={vdc}+{amp}*sin(2*pi*({fnom}*time+v(xph,vss)))
bn eni vss v={vdc}-{amp}*sin(2*pi*({fnom}*time+v(xph,vss)))
rp epi ep {rout}
rn eni en {rout}
.ends osc_fit
