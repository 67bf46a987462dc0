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
     - 0.6 nH differential, Q 10 at 12.8 GHz, 10 fF per end
     - largest coil in the plan's range, for the most tank resistance per milliampere
   * - Core followers
     - npn13G2 Nx=10
     - base and emitter resistance of Nx=2 cancel most of the negative resistance at C1 = 0.8 pF
   * - C1, C2 fixed, C3
     - 800 fF, 20 fF, 105 fF
     - C1 near three times the total C2, so the emitter swing takes most of the base swing
   * - Tails
     - Nx=12 with 42 ohm, 2.4 mA a side at most
     - amplitude loop trims them down from there
   * - Base bias
     - rppd divider, ct at 0.79 vcc, 2 pF decoupling
     - DC VCE below 1.5 V and base-collector junction below 0.4 V forward at the swing peak
   * - Coarse unit (LSB)
     - 6.6 fF cap_cmim each side, 2.4 um switch, per position
     - about 120 MHz a step
   * - Mid unit
     - 2.0 fF coupling, sg13_lv_nmos 0.5 um by 0.5 um (rfmode=1), 50 kohm rhigh to v_half
     - about 5 MHz a unit
   * - Varactor
     - four slices, 20 fF coupling, 1 um by 1 um, taps 1.15, 1.00, 0.85, 0.70 V, 10 kohm
     - staggered bias spreads the C-V step across the vtune window

The coarse switch nodes are biased at vdd/2 while off and at about 0.15 V (vlow) while on. A bit that is low leaves its bias node on a 25 kohm divider, and a bit that is high pulls that node to vlow with an sg13_lv_nmos. Every switch node reaches the bias node through its own 20 kohm rppd. The customary vdd pull-up is not used because the off node rides the base swing (about 0.6 V) and would reach about 1.9 V against the grounded gate.

The amplitude loop AC-couples the emitters into a two-transistor peak detector whose DC level is set by a diode, so that its output is close to the emitter peak swing referred to vss. An sg13_hv_pmos pair compares it with v_amp, and the current of the side driven by v_amp is mirrored into the tail reference, where it takes current away from the 200 uA copy of vb_tail. The tail reference node has 1 pF on it, which sets the dominant pole of the loop.

Benches
-------

``benches/osc_tran.sp`` runs 512 cycles at coarse 8, mid code 32 and vtune 0.6 V and takes its figures from the last 64 cycles. ``benches/osc_bands.tcl`` runs every coarse code at mid code 0 with vtune 0.90 V and at mid code 64 with vtune 0.30 V, plus the mid unit step at both ends of the mid range at coarse 0. Its runs are 11 cycles long and count 6 of them.

The emitters carry 35 fF of cap_cmim on each side in both benches, standing for the sampler (15 fF) and the divider clock input (20 fF) until those cells are placed there. The bias is a stand-in made of kit devices (npn13G2 diode with 500 ohm for vb_tail, rppd dividers for v_amp and v_half).

The deck of one band point comes from ``bands::deck`` in ``benches/lib/bands.tcl``, and ``bands::frequency coarse mid vtune`` writes and runs it and returns the frequency in GHz. Other benches can use it after ``bands::configure`` has set the folder, header, netlist, osc.spice path and supplies. The same run leaves swing and peak figures in ``bands::last``.

Results
-------

All figures are from the schematic with the bias stand-in and the 35 fF emitter loads. osc_bands ran outside signoff with the same decks, at the corner settings of the limits file, one simulation at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical (27 C)
     - Slow (125 C)
     - Fast (-40 C)
   * - osc_tran frequency at coarse 8, mid 32, vtune 0.6 V
     - 12.774 GHz
     - not run
     - not run
   * - osc_tran emitter swing, peak per side
     - 0.438 V
     - not run
     - not run
   * - osc_tran supply current (vcc, vdd)
     - 4.35 mA, 0.22 mA
     - not run
     - not run
   * - fmin_ghz, fmax_ghz
     - 12.112, 14.090
     - 11.673, 13.490
     - 12.610, 14.679 (one point failed)
   * - overlap_steps
     - 1.51
     - 0.88
     - not printed
   * - mid_step_mhz (coarse 0)
     - 5.3
     - 4.3
     - not printed
   * - peak_lv_v, peak_bc_fwd_v, peak_vce_v (DC)
     - 1.20, 0.17, 1.28
     - 1.06, -0.16, 1.21
     - not printed
   * - swing in the band runs
     - 0.36 to 0.49 V
     - 0.15 to 0.25 V
     - 0.69 to 0.81 V

Open items
----------

* The fast corner misses the low end of the range (12.610 GHz against 12.55 GHz). Raising C3 by about 6 fF moves every band down by about 150 MHz, which still leaves the slow corner above 13.05 GHz. It has not been run.
* At the fast corner the run at coarse 0, mid 0, vtune 0.6 V stopped at its first step with "timestep too small" on a varactor coupling node, so the bench exited with an error and printed no figures.
* The swing spread is too wide for the 0.4 to 0.6 V window. At the slow corner the 2.4 mA tail limit holds it near 0.2 V, and at the fast corner the band runs are too short for the amplitude loop to pull the swing down from about 0.75 V. osc_tran was run at typical only.
* The small-signal loop gain at maximum C2 and minimum gm has not been measured. Coarse 15, mid 64 and vtune 0.30 V oscillate at both slow and fast from a 30 mV kick.
* osc_bands takes about 6 to 7.5 CPU minutes a corner (370 s typical, 448 s slow), above the 5 minutes it was sized for.
* osc_tran needs about 13 s of CPU per 1000 time steps (341.6 s for 40 ns at a 1.5625 ps maximum step).

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - What broke
     - Cause
     - Fix
   * - The tail mirror held only 166 uA and its npn saturated.
     - An sg13_hv_pmos of 4 um by 1 um cannot carry 200 uA from a 2.5 V supply.
     - The mirror pair is 20 um wide.
   * - The core never reached a swing above 0.15 V with Nx=2 followers.
     - The tail current limits the swing to about twice the tail current times the tank resistance seen at the emitter, and C1 was only 1.5 times C2.
     - C1 was raised to about three times C2, with a 0.6 nH coil.
   * - With C1 at 1.2 pF the oscillation died out.
     - The base and emitter resistance of an Nx=2 device (about 56 ohm and 14 ohm) took up most of the negative resistance.
     - The followers are Nx=10 and C1 is 0.8 pF.
   * - The transient stopped at its first step with "timestep too small" on a varactor coupling capacitor.
     - A varactor gate resistor tied straight to vdd gave a stiff node at the start of the run.
     - Every varactor tap comes from the rppd ladder and the top tap is 1.15 V.
   * - A kick of 0.25 V or more on the bases drove the emitters below vss, and the oscillation died out in one run.
     - The coil is a short at DC, so a differential .ic on the bases sets a coil current of about 100 mA.
     - The kick is 30 mV, which puts the tank close to its final swing.
   * - An on coarse switch saw 1.32 V from gate to drain at typical, which would pass the limit at the fast corner's 1.26 V supply.
     - The on switch node sat at vss and still swung about 0.12 V below it.
     - On switch nodes sit at vlow (about 0.15 V), so the gate overdrive falls by the same amount.
   * - The largest mid unit step was 6.8 MHz at coarse 0 (typical).
     - The step grows with the cube of the frequency, and the 2.5 fF coupling capacitor had been sized at coarse 8.
     - The coupling capacitor is 2.0 fF.
   * - The on-state bias node (vlow) rose to about 0.7 V when four bits were on, and the bands moved up by up to 460 MHz.
     - Each 25 kohm bias divider fed current into a 10 kohm vlow divider through its pull-down.
     - The bias dividers are 200 kohm rhigh and vlow comes from a 2 kohm divider.
   * - The first band step was about 180 MHz.
     - The coarse unit was 11 fF.
     - The unit is 6.6 fF with a 2.4 um switch, and C3 was raised to keep 12.8 GHz at coarse 8.
