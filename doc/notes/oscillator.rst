Oscillator
==========

The oscillator is a differential common-collector Colpitts-Clapp on npn13G2, after the Colpitts-Clapp DCO in Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars* (Sections 2.2 and 3.2). Each side is an emitter follower with its base on a coil end. C1 sits from base to emitter, the fixed C2 from emitter to vss and the fixed C3 across the coil. The coarse bank is split equally between the C2 position (ep-en) and the C3 position (bp-bn), as in Section 2.2.1 of the same work. The mid bank and the varactor hang on the emitters through cap_cmim coupling.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Coil
     - 0.585 nH differential, Q 10 at 12.8 GHz, 10 fF per end
     - places the bands so that coarse 0 at slow, 125 C and coarse 15 at fast, -40 C clear the range ends by about the same margin (see Tuning range)
   * - Core followers
     - npn13G2 Nx=10
     - base and emitter resistance of Nx=2 cancel most of the negative resistance at C1 = 0.8 pF
   * - C1, C2 fixed, C3
     - 800 fF, 20 fF, 105 fF
     - C1 near three times the total C2, so the emitter swing takes most of the base swing
   * - Coarse unit (LSB)
     - 2.44 um cap_cmim (9.3 fF) each side, 3.2 um switch, per position, binary to 6.89 um (72 fF)
     - about 100 MHz a step at slow and 120 MHz at fast, so the 16 bands span 1.8 to 2.1 GHz, which holds the 0.5 GHz range and the 9% shift of the bands between the corners
   * - Mid unit
     - 1.3 um cap_cmim (2.7 fF) coupling, sg13_lv_nmos 1.0 um by 0.5 um, 15.6 kohm rppd to a 0.9 V gate bias
     - 0.55 fF a unit at 0.45 V a side (0.60 fF at slow, 0.49 fF at fast), about 5 MHz at coarse 0
   * - Varactor
     - five slices a side, 3.95 um cap_cmim (24 fF) coupling, sg13_lv_nmos 0.9 um by 1 um, gate taps 1.15 V to 0.63 V in steps of 0.13 V, 21.3 um rppd (11 kohm), one isolbox
     - about 200 MHz/V at 0.45 V a side (schematic estimate from the cell driven alone at 12.8 GHz outside the sign-off command, about 190 MHz/V at 0.52 V a side in one oscillator transient), within 15% over vtune 0.45 to 0.75 V at typical, since the taps place the C-V steps of the slices evenly about vtune 0.6 V. The coupling keeps the gate swing at two thirds to seven eighths of the emitter swing

Amplitude loop
--------------

Each side has a tail of two Nx=8 halves, 16 times the tail reference diode Q6, which M2 feeds with 2.4 times the 200 uA bias branch (480 uA at typical). A peak detector on the emitters is compared with a replica detector that sees only their common mode, and an error amplifier (hv pmos followers into an hv nmos pair with an hv pmos mirror) integrates the difference on vc, which drives the sg13_hv_nmos trim M5 against the tail reference. Below the target the clamp follower Q13 holds vc just under the trim threshold, so the tails run at their full current, which is the state that osc_startup measures. At power-up M11 holds vc one Vbe below vcc, with the trim fully on, until the tail reference flows, and the loop then brings the tails up. The loop, its power-up, its elements and its measured gain, settling and power are described in the amplitude loop notes (Amplitude loop and start-up).

osc_tran starts from a supply ramp. On the final cells it settles to 0.421 to 0.443 V a side, with a start-up overshoot of up to 5% (44% at fast, 125 C) and a settling time to 1% of 26 to 47 ns from the ramp, longest at slow. The error pair is degenerated so that the loop does not run a limit cycle in the top bands at fast, 125 C, where its gain is highest. The start-up gain by Gneg / (Gcoil + Gother) is 1.56 at slow, 125 C, below the 2 of the specification. The amplitude loop notes give the runs and every corner.

Tuning banks
------------

The coarse switch nodes are biased at vdd/2 while off and at about 0.15 V (vlow) while on. A bit that is low leaves its bias node on a divider of two 78 kohm rppd, and a bit that is high pulls that node to vlow with an sg13_lv_nmos. Every switch node reaches the bias node through its own 20 kohm rppd. The customary vdd pull-up is not used because the off node rides the base swing and would reach about 1.9 V against the grounded gate.

A mid unit is an inversion-mode sg13_lv_nmos with its bulk on vss and its source and drain on mid_n. Its gate is AC coupled to the emitter and biased at 0.75 vdd (0.9 V) from an rppd divider inside the bank, decoupled by 600 fF. With mid_n low the channel is inverted (Vgs about 0.9 V) and the unit is in. With mid_n at vdd the source sits 0.3 V above the gate and 1.2 V above the bulk, so the channel stays off with a wide margin against the body effect. Both states are flat parts of the C-V curve (the unit changes by 0.46 fF of 114 fF over 165 K for the whole bank at code 32). Driven alone from a 12.8 GHz sine of 0.45 V on the emitter, one unit presents the effective capacitances below (schematic figures from scratch unit decks run with ngspice outside the sign-off command). They move by less than 0.01 fF when the gate bias moves 0.1 V either way, and by less than 0.015 fF from -40 to 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - In (mid_n low)
     - Out (mid_n at vdd)
     - Step
   * - typical, 27 C
     - 2.04 fF
     - 1.50 fF
     - 0.55 fF
   * - slow, 125 C
     - 2.15 fF
     - 1.56 fF
     - 0.60 fF
   * - fast, -40 C
     - 1.92 fF
     - 1.44 fF
     - 0.49 fF

The step follows the coupling cap_cmim, so it is about 22% larger at slow than at fast. Note that a unit that is out still loads the emitter with about 1.5 fF, about 96 fF a side for the whole bank, and with a Q near 8 (the current leads the voltage by 83 degrees), because its gate bias resistor is comparable to the reactance of the small gate node. The bank therefore sets much of the fixed emitter capacitance and adds loss to the tank at low mid codes. The coupling capacitor is small next to the channel capacitance, so the gate swing is about half the emitter swing with the unit out and a quarter with it in. With the emitters at 0.45 V a side this puts the gate at most 1.11 V above the bulk. The v_half pin of the bank is kept in its pin list but is no longer used inside, because a 0.9 V bias drawn from v_half would load the sampler reference.

The varactor slices take vtune on source and drain. A slice whose bulk sat on vss would need its gate near 1.35 V to centre its C-V step at vtune 0.75 V, because the body effect raises the threshold with vtune, and the gate would then exceed the 1.32 V rating against the bulk. The slices therefore sit in one isolbox whose isolated p-well is tied to vtune, so source, drain and bulk move together. The n-well of the isolbox is on vdd, which keeps its diode reversed by 0.3 to 0.9 V over the vtune window. The diode is drawn in the schematic (D1, 12 um by 12 um). The mid units are not placed in isolboxes because each unit would need its own well.

The mid units and the varactor slices use the plain sg13_lv_nmos model (rfmode=0). The RF form doubles the run time of every oscillator bench with 128 mid units, and it gives a 15% larger small-signal unit step (0.64 fF against 0.56 fF), so the mid step figures carry that uncertainty.

Benches
-------

``benches/osc_tran.sp`` starts from a supply ramp at coarse 8, mid code 32 and vtune 0.6 V. Its windows, settling figures and stress peaks are described in the amplitude notes.

``benches/osc_bands.tcl`` measures settled oscillation at 32 points: every coarse code at mid code 0 with vtune 0.90 V (band top) and at mid code 64 with vtune 0.30 V (band bottom), and at the fast corner also the mid unit step at both ends of the mid range at coarse 0 and vtune 0.6 V (36 points). The emitters carry the real ref_buffer, sampler and iq_divider cells, with the reference running from a 50 ohm source with 80 ps edges, so the sampler switches as it does in the loop. The bias is the bias cell.

Each run of the bench settles the oscillator once from a supply ramp, saves a snapshot and measures its points in chains that start from it. Its runs, the savings that let it run inside CI, the correction of the integrator's frequency error and the table of its runs are described in the note *Simulation of the oscillator bands*. The measurement procedures of ``benches/lib/bands.tcl`` are tested in ``tests/bands.test``.

Tuning range
------------

The coil places the bands and the coarse bank sets their reach. In the scratch schematic runs described below, from the slow corner at 125 C to the fast corner at -40 C every band moves up by about 9% (the top of coarse 0 from 13.24 to 14.45 GHz), because cap_cmim is 10% larger at slow and 10% smaller at fast and the junction and MOS capacitances move the same way. The top of coarse 0 at slow, 125 C and the bottom of coarse 15 at fast, -40 C are therefore the two ends that bind, and the other corners and temperatures lie between them. The corners carry the cap_cmim spread of 10% either way, so a typical process with cap_cmim at either end of its spread also lies between them.

With the 0.6 nH coil these two ends sat at 13.079 and 12.201 GHz, 29 MHz above 13.05 GHz and 349 MHz below 12.55 GHz. The coil is now 2.5% smaller (0.585 nH), which raises every band by about 1.3% and leaves 186 MHz at the top and 221 MHz at the bottom. The coarse bank is unchanged. Its 16 bands already span 1.8 to 2.1 GHz with adjacent bands overlapping by more than a band step, and a larger bank would only widen the band step and with it the landing offset that the mid bank must hold. The margins are kept for changes of the core, because the frequency depends strongly on the settled swing. At slow, -40 C, band 8 ran at 12.92 GHz with 0.70 V of differential amplitude and at 12.65 GHz with 0.85 V a window later.

The figures below come from scratch transients run with ngspice outside the sign-off command, one continuous run for each corner and temperature, on the cells of commit 5009901 with the 0.585 nH coil. Each run has the corner's model sections, supplies and temperature as the sign-off command sets them, the bias cell, and the loads of osc_bands (ref_buffer, sampler and iq_divider, with the reference from 50 ohm with 80 ps edges). It starts from the operating point with the bases 20 mV apart at coarse 0, mid code 0 and vtune 0.9 V and settles there for 14 ns (16 ns at slow). The codes and vtune then step with 50 ps PWL edges, and each point is held for 4 ns, or 5.5 ns after a coarse change. The frequency is counted over the last 2.9 ns of each point (32 to 41 cycles), and the differential amplitude is compared between the two halves of that window. The runs use trap at 50 steps a cycle of 12.8 GHz and one thread, and take 11 to 20 minutes each. The slow, 125 C row is from a second run with the longer holds, whose first points repeat the first run exactly. The first run, with 4 ns holds throughout, read the bottom of coarse 15 11 MHz higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top of coarse 0 (GHz)
     - Bottom of coarse 15 (GHz)
     - Overlap of bands 7 and 8 (band steps)
     - Step from band 7 to 8 (MHz)
     - Mean mid unit at coarse 0, vtune 0.6 V (MHz)
   * - slow, 125 C
     - 13.236
     - 11.384
     - no figure
     - no figure
     - 4.54
   * - slow, -40 C
     - 13.377
     - 11.410
     - no figure
     - no figure
     - 4.99
   * - typical, -40 C
     - 13.880
     - 11.804
     - 1.27
     - 170
     - 5.01
   * - typical, 125 C
     - 13.790
     - 11.95 or lower
     - no figure
     - no figure
     - 4.68
   * - fast, -40 C
     - 14.454
     - 12.329
     - 1.35
     - 157
     - 4.91
   * - fast, 125 C
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - slow, 125 C, 0.6 nH coil
     - 13.079
     - 11.241
     -
     -
     - 4.49
   * - fast, -40 C, 0.6 nH coil
     - 14.279
     - 12.201
     -
     -
     - 4.94

The runs at typical and fast at 125 C stop with "Timestep too small" in the bias cell while it starts (xbias.xq1 at 1.4 ns, xbias.xqa at 0.52 ns) at 50 steps a cycle. The typical one was run again at 100 steps a cycle with the coarse 0 points and the bottom of coarse 15 only. Its bottom of coarse 15 came straight after the step from coarse 0 and was still falling (11.95 GHz in the last window, with the swing still growing by 15%), so only its upper bound is given. The fast, 125 C row has no figure. By the direction of the drift both rows lie between the two binding ends, since every band at 125 C sits below the same band at -40 C and every band at slow below the same band at fast.

osc_bands, run on the cells with the degenerated error pair of the amplitude loop, reads the bottom of coarse 15 and the top of coarse 0 at 12.272 and 14.262 GHz at fast, 125 C and at 12.288 and 14.359 GHz at fast, -40 C, with the integrator's frequency error removed (schematic, run folders build/signoff/amp-bands-fh and amp-bands-fc). Every one of its 36 points settled there. At slow, 125 C the same cells read 11.322 and 13.195 GHz and at typical, 125 C 11.740 and 13.697 GHz, as before within 0.4 MHz (runs build/signoff/amp-bands-sh and amp-bands-th).

Not every point settled to the 2% of osc_bands. At slow the top of coarse 0 still fell by 11% between its windows at 16 ns, although its frequency moved only 17 MHz. The bottom of coarse 15 at fast, -40 C moved 7% and 7 MHz. After the large code steps the swing at slow was still recovering by 9 to 39% one to three nanoseconds later, and the top of band 8 at slow moved by up to 270 MHz between windows, so the overlap of bands 7 and 8 at slow has no figure. Only bands 7 and 8 were run for overlap. Their step is 1.3 to 1.45 times the mean step, and the overlap there is still more than a band step. Even the narrowest band (coarse 15, about 305 MHz wide at fast, -40 C) would overlap its neighbour by 0.9 band steps across a step that large.

The mean mid unit is largest at fast and coarse 0. The first unit (mid code 0 to 1) is larger by about the cube of the frequency ratio, about 3%, which gives about 5.1 MHz at fast, -40 C, against the 6 MHz row. That row is measured by osc_bands and has no figure yet.

Drift budget
------------

D is the frequency drift at fixed codes from -40 to 125 C (165 K), taken at the centre code (coarse 8, mid code 32, vtune 0.6 V) at the typical corner. Following Taha, Section 4.3.2, the relative frequency drift is minus half the summed relative drift of the tank capacitance and the coil inductance. Each part below was read from the kit's models or measured with a short schematic run outside the sign-off command (``ngspice`` AC at 12.8 GHz at -40, 27 and 125 C, on the cells alone and on the whole oscillator linearised at its operating point). A capacitance change on an emitter was turned into frequency with the emitter sensitivity of 7.2 MHz/fF, which is the mid unit step at coarse 8 (about 4.0 MHz, from the 5.3 MHz step at coarse 0 in a run of the bench at typical and 27 C, scaled by the cube of the frequency) divided by the 0.556 fF of one unit.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Change over 165 K
     - Frequency change
   * - Coil
     - the pi model of osc_coil has no temperature coefficient
     - 0
     - 0
   * - cap_cmim
     - kit model, TC1 3.6e-6/K and TC2 2e-9/K2
     - +0.060%
     - -3.7 MHz
   * - Varactor at vtune 0.6 V
     - AC run, capacitance at ep
     - +3.83 fF
     - -27.6 MHz
   * - Mid bank at code 32
     - AC run, capacitance at ep
     - -0.46 fF
     - +3.3 MHz
   * - Coarse bank at code 8, C2 position
     - AC run, capacitance at ep
     - -0.16 fF
     - +1.2 MHz
   * - Junctions (npn13G2 of the core, tails and detector, coarse switch junctions at the bases) and the rest of the core
     - whole oscillator linearised, less the parts above
     -
     - -83 MHz
   * - Total, D
     - whole oscillator linearised (13.535, 13.495 and 13.425 GHz at -40, 27 and 125 C)
     -
     - -110 MHz

The small-signal resonance sits about 1 GHz above the oscillation frequency, because the large swing averages the varactor and the junctions, so the large-signal drift must be read from settled oscillation at both temperature ends. The junctions and the rest of the core make up three quarters of D.

The range runs at slow (see Tuning range) read the same codes 141 MHz lower at 125 C than at -40 C at the top of coarse 0, 82 MHz lower at coarse 0 with mid code 64 and vtune 0.6 V, and only 26 to 46 MHz lower at coarse 15. At typical the same comparison gives 33 to 90 MHz at coarse 0. These differences are not D, because the swing at 125 C is not regulated (1.1 to 1.6 V differential at coarse 0 against 0.8 to 0.9 V at -40 C) and the frequency falls as the swing grows. The small-signal D of 110 MHz is used below until the swing at 125 C settles at its target.

Mid bank sizing
---------------

The loop may lock at either temperature end and then drift over the whole range, so each half of the mid span (32 units) must hold D, the largest landing offset (half a band step and one count of the frequency helper) and a vtune margin. The margin is the distance from the inner to the outer window comparator (0.15 V) times Kvco. The loop always runs at 12.8 GHz, so the half span is counted with the smallest unit found near 12.8 GHz. That is the fast corner, where cap_cmim is 10% smaller, and not the slow corner. The unit must also stay at or below 6 MHz at the fast corner, where it is largest at coarse 0.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - D
     - 110 MHz (small signal, typical)
   * - Half a band step
     - 85 MHz (band 7 to 8, 157 to 170 MHz at fast and typical, -40 C)
   * - One count
     - 12.5 MHz
   * - vtune margin
     - 0.15 V at 190 MHz/V, 28 MHz
   * - Half span needed
     - 236 MHz
   * - Largest unit (fast, -40 C, coarse 0, mid code 0)
     - about 5.1 MHz
   * - Unit near 12.8 GHz (band 8, fast and typical, -40 C)
     - 3.6 to 3.8 MHz
   * - Half span held by 32 units near 12.8 GHz
     - 115 to 120 MHz

The unit near 12.8 GHz is the mean unit at coarse 0 scaled by the width of band 8 against that of band 0. The unit falls faster than the cube of the frequency as the coarse code rises, because the C2 half of the coarse bank lowers the share of the emitter capacitance in the tank. With 64 units the budget cannot close whatever the unit size, since 32 units of exactly 6 MHz hold 192 MHz. With the measured spread between the largest unit and the unit near 12.8 GHz (about 1.4), each half needs about 66 units, so the bank needs 128 units and a 7-bit code (mid_n[127:0] through osc, the MID search and drift tracking in the logic, and the model). The present unit cannot simply be repeated, because each unit that is out still holds about 1.5 fF on the emitter. Another 64 such units would add about 96 fF a side and pull the bands down by 0.7 to 1 GHz at coarse 0 (the emitter sensitivity there is 7.6 MHz/fF at slow and 10 MHz/fF at fast). A 128-unit bank therefore needs a unit with a much smaller out capacitance for the same step, or units placed where the sensitivity does not fall with the coarse code. The bank keeps its 64 units of the present size until then.

Open items
----------

* The cold start at 125 C stops ngspice at 50 steps a cycle at typical and fast, so those runs settle and measure at 100 steps a cycle.
* At slow the swing does not settle within the runs (the top of coarse 0 at 125 C and every point after a large code step), so the slow figures carry an uncertainty of a few tens of MHz, and the overlap of bands 7 and 8 at slow has no figure.
* The large-signal D waits for a regulated swing at 125 C.
* The mid bank does not hold D, the landing offset and the vtune margin (see Mid bank sizing). Closing it needs 128 units with a smaller out capacitance, which changes osc, the logic and the model.
* A run of osc_bands costs about 95 minutes of ngspice time on a loaded machine, because each of its 32 points needs two windows of a reference period and a hold of one to five periods after its step. Eleven runs do not fit CI within 15 minutes a run.
