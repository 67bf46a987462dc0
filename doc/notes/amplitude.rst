Amplitude loop and start-up
===========================

The oscillator tails are set by an amplitude loop inside osc_core. A peak detector on the emitters is compared with a replica detector that sees no swing, and an error amplifier integrates the difference on vc. vc drives a trim transistor that takes current away from the tail reference. The tail reference is three times the 200 uA copy of vb_tail, and each side has 16 times that current at most, so the tails start at their full current and the loop trims them down once the swing passes its target of 0.45 V peak a side.

Detector and reference
----------------------

Q7 and Q8 (Nx=1) see the emitters through 30 fF each and rectify onto a 25 fF hold capacitor (pk) with a 20 kohm bleed, a decay of about 0.5 ns. Their bases are biased from db through 15 kohm. db is a rhigh divider of v_amp (R9 and R10, 62 and 97 kohm) at 0.61 of v_amp. The replica Q9 (two Nx=1, the same area as Q7 and Q8) has the same hold and bleed on pkr, and its bases sit on dr, which is biased from v_amp itself. pk equals pkr when the detected swing equals the gap between v_amp and db, 0.39 of v_amp, plus the rectifier's own loss. Because the replica carries the same current density as the rectifier, the Vbe of the detector and its spread over process and temperature cancel. v_amp is made in the bias cell as Vbe plus a PTAT drop, about 0.87 V at typical with the osc_core load.

The detector couplings also pass the emitters' common mode, which moves by 60 to 140 mV while the tail current settles and follows the centre tap when vcc steps. Behind a single-ended coupling this shifts dp and dn, and so pk, as if the swing had changed, and the loop corrects the wrong quantity until db has recovered. The replica therefore has a matching network. C19 and C20 (30 fF each) couple ep and en onto dr, where the differential swing cancels and the common mode remains, and R27 (7.5 kohm, half of R5) joins dr to drb. drb has the same Thevenin resistance (38 kohm, R29 from v_amp) and the same capacitance (37 fF) as db. A common-mode step then moves pk and pkr alike, and it drops out of the error.

The detector collectors sit on dcol, an rppd divider at about 0.55 of vcc, instead of on vcc. This holds the detector collector-emitter voltage near 1.3 V and the base-collector junction reverse biased at the peak of the swing.

Error amplifier and trim
------------------------

pk and pkr sit at 0.1 to 0.3 V, which leaves no room for an amplifier that works from them directly. The earlier PMOS pair with its gates on pk and pkr could only drive its output to about one threshold above pk (near 1.1 V), so at the settled vc it left saturation and its gain fell to about 3. Two sg13_hv_pmos source followers (M6 and M7, 20 uA each from 50 kohm) with 10 kohm in series lift pk and pkr by about 1.3 V to pkh and pkrh. An sg13_hv_nmos pair (M3 and M4, 20 uA a side, 10 kohm degeneration) compares them, and an sg13_hv_pmos mirror (M8 and M9) folds the difference onto vc. vc can then swing from about 0.8 V to within a few hundred millivolts of vcc, and M4 stays in saturation down to about 0.8 V.

vc carries C17 (0.1 pF) and the gate of the trim M5 (sg13_hv_nmos, 40 um by 0.5 um, 0.55 kohm in its source). Below the target pk is lower than pkr, the pair pulls vc down until the clamp follower Q13 holds it one Vbe above vss, just below the trim threshold, and the tails run at their full current. Above it vc rises and M5 takes current from the tail reference node tb. M5 can take the whole reference, which turns the tails fully off.

.. list-table:: Loop elements
   :header-rows: 1

   * - Element
     - Value
     - Role
   * - C11, C12, R5, R6
     - 30 fF, 15 kohm
     - detector coupling and base bias
   * - C13, R7 (C14, R8 on the replica)
     - 25 fF, 20 kohm
     - hold and bleed
   * - R9, R10, C15
     - 62 kohm, 97 kohm, 37 fF
     - db at 0.61 of v_amp, 38 kohm Thevenin
   * - C19, C20, R27, R29, C21
     - 30 fF, 30 fF, 7.5 kohm, 38 kohm, 37 fF
     - common-mode copy of the detector network on the replica
   * - R11, R12, C16
     - 9 and 15 kohm rppd, 0.38 pF
     - detector collector rail near 0.55 vcc
   * - M6, M7, R23 to R26
     - 4 um by 1 um, 10 and 50 kohm
     - level shift of pk and pkr, 20 uA each
   * - M3, M4, R20, R21, R13
     - 4 um by 1 um, 10 kohm, 10 kohm, 8.7 kohm
     - error pair, 40 uA tail
   * - M8, M9
     - 2 um by 0.5 um
     - mirror load, pole near 1 GHz
   * - C17
     - 0.1 pF
     - dominant pole
   * - M5, R16
     - 40 um by 0.5 um, 0.55 kohm
     - trim of the tail reference
   * - Q13, Q14, Q15, R22
     - Nx=1, 190 kohm
     - start-up clamp, vc at one Vbe
   * - M2
     - three times M1
     - tail reference of 600 uA at typical, for start-up at slow

Dynamics
--------

The dominant pole is at vc, where C17 and the gate of M5 meet the output resistance of M4 and M9. The error amplifier has a DC gain of about 20 at the settled vc and a unity-gain frequency near 35 MHz (design estimates from the element values and the device models). From vc to pkh the gain is about 2, through M5 (about 1 mS with its source resistor), the 16-fold tail mirror, about 0.15 V of swing per milliampere of tail current a side, and the detector. This places the crossover near 70 MHz. The other poles are the detector hold near 300 MHz, tb (C10 with Q6 and R4) near 500 MHz, the mirror near 1 GHz and the oscillator envelope, which answers a tail step within a few cycles. The error pair's 40 uA slews vc at about 0.3 V/ns, so vc leaves the clamp for its working point within about 2 ns of the swing passing the target.

osc_tran measures the DC loop gain with a probe. From 35 ns a 6 uA current into pkr lifts the reference by about 20 mV, and the bench compares the change of the error (pkh less pkrh) with the change of the reference, both averaged over two reference periods before the probe and at its end. The ratio is 1 + T. Because the error changes by only a fraction of a millivolt, any drift left from the vcc step enters the figure, so it is a coarse figure.

After the probe the swing settles within about 5 ns. From the operating point the swing overshoots to about 1 V a side before vc leaves the clamp, and the last few percent then follow the emitter common mode, which settles with the tail current through the centre tap (4 kohm and 0.5 pF) and the detector networks (about 5 ns each). This tail sets settle_ns.

Start-up gain
-------------

``benches/osc_startup.tcl`` sets the largest tank (coarse 15, mid code 64, vtune 0.30 V) with the bias cell, the divider input and the sampler on the emitters. Both the sampler switch and its antiphase dummy are on in this bench, which is the larger of its two loads. The tails run at their full current because the detector sees no swing at the operating point. A differential AC current across the coil ends gives the admittance Ytotal of the whole oscillator, and the same current across a lone osc_coil gives Ycoil. At the frequency where the imaginary part of Ytotal rises through zero, the bench prints

    loop_gain = 1 - Re(Ytotal) / Re(Ycoil)

which is the negative conductance that the core presents across the coil ends (net of the banks and loads) over the coil's own loss conductance, the negative-resistance view of Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars*, Section 3.2. It is 1 at the edge of start-up. The corner's C1 is the corner's cap_cmim, and the corner's own gm and supply apply.

At slow and -40 C the first Newton step of the operating point meets a singular matrix before gmin stepping solves it, so the bench sets noopiter and goes to gmin stepping at once. The figures below are from ``signoff sim`` runs of osc_startup on the present cells (schematic).

.. list-table:: osc_startup loop_gain (schematic)
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - typical
     - 2.55
     - 2.55
   * - slow
     - 2.18
     - 2.19
   * - fast
     - 2.83
     - 2.80

Regulated swing
---------------

``benches/osc_tran.sp`` runs coarse 8, mid code 32 and vtune 0.6 V with the bias cell, the reference buffer clocking the sampler, and the divider input on the emitters. It starts from the circuit's own operating point with a small kick on the bases. The swing is taken over 10 to 15 ns and 15 to 20 ns, vcc drops by 5% at 20 ns, and the swing is taken again over 25 to 30 ns and 30 to 35 ns. Each window is two reference periods long, because the sampler's track and hold modulate the swing by about 1% at 400 MHz. The probe starts at 35 ns. The osc_core power is taken from its own vcc source over 15 to 20 ns, and the stress figures over 10 to 20 ns. settle_ns is the end of the last one-period window, slid in 0.5 ns steps from the start, whose swing is more than 1% away from that of 17.5 to 20 ns.

The figures below are schematic figures from ``signoff sim`` runs of osc_tran on the present cells (typical at 27 C, slow at 125 C, fast at -40 C). The typical run printed its figures once and then failed, because that version of the deck let ngspice evaluate its .meas lines a second time at exit, where the param measures fail. The deck now ends its control block with quit.

.. list-table:: osc_tran (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - swing_before_v
     - 0.464
     - 0.592
     - 0.443
   * - steady_before_pct
     - -4.2
     - -20.6
     - -2.3
   * - swing_after_v
     - 0.459
     - 0.458
     - 0.444
   * - steady_after_pct
     - 0.0
     - -1.5
     - 0.0
   * - swing_change_pct (vcc 5% lower)
     - -1.1
     - -22.7
     - +0.1
   * - settle_ns
     - 15
     - 19
     - 13
   * - loop_gain
     - 110
     - -10.8
     - 42
   * - freq_ghz
     - 12.496
     - 11.999
     - 13.060
   * - osc_power_mw
     - 18.4
     - 23.9
     - 16.5
   * - vc_v
     - 1.204
     - 1.290
     - 1.087
   * - peak_vce_v
     - 1.76
     - 2.16
     - 1.087E
   * - dc_vce_v
     - 1.31
     - 1.47
     - 1.44
   * - peak_bc_fwd_v
     - 0.16
     - 0.72
     - 0.11

At typical and fast the swing settles within 1% by 15 ns and 13 ns, and a 5% vcc step moves it by 1.1% and 0.1%, against 5.6% at typical with the earlier loop. The loop gain is 110 at typical and 42 at fast. At slow and 125 C the swing is still falling over 10 to 20 ns (0.75 V a side in the first window) and settles to 0.458 V only after the vcc step, so its figures before the step, the stress figures and the loop gain (whose error change there is drift, not the probe) describe the start-up transient and not the regulated state.

Open items
----------

* At slow and 125 C the start-up transient lasts beyond 20 ns, with 0.72 V of tail base-collector forward bias and 2.16 V of follower collector-emitter voltage while it does. The full tail current there drives the swing to about 1 V a side, and the recovery follows the emitter common mode and the centre tap.
* At typical the last 4% of the settling follows the emitter common mode, so settle_ns is 15 ns where the loop itself settles within about 5 ns.
* The osc_core power is 18.4 mW at typical against 13 mW. The tails need about 5.9 mA for 0.45 V a side, and M2 still draws its full 600 uA, of which the trim wastes about 0.4 mA. A trim that starves Q5 (source on ta, drain on vcc) would save about 1 mW at typical.
* The error pair has a resistor tail, so at -40 C its current, and with it the slew of vc, falls to a fraction of the 40 uA at typical, which lengthens the start-up at the cold corners. A current-source tail from vb_tail would keep the slew.
* The loop gain figure rests on an error change of a fraction of a millivolt, so it holds only where the run has settled before the probe.
