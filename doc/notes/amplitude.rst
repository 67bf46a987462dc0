Amplitude loop and start-up
===========================

The oscillator tails are set by an amplitude loop inside osc_core. A peak detector on the emitters is compared with a replica detector that sees no swing, and an error amplifier integrates the difference on vc. vc drives a trim transistor that takes current away from the tail reference. The tail reference is 2.4 times the 200 uA copy of vb_tail, and each side has 16 times that current at most, so the tails start at their full current and the loop trims them down once the swing passes its target of 0.45 V peak a side.

Detector and reference
----------------------

Q7 and Q8 (Nx=1) see the emitters through 30 fF each and rectify onto a 12 fF hold capacitor (pk) with a 20 kohm bleed. With the gate of M6 the hold decays in about 0.6 ns. Their bases are biased from db through 15 kohm. db is a rhigh divider of v_amp (R9 and R10, 62 and 97 kohm) at 0.61 of v_amp. The replica Q9 (two Nx=1, the same area as Q7 and Q8) has the same hold and bleed on pkr, and its bases sit on dr, which is biased from v_amp itself. pk equals pkr when the detected swing equals the gap between v_amp and db, 0.39 of v_amp, plus the rectifier's own loss. Because the replica carries the same current density as the rectifier, the Vbe of the detector and its spread over process and temperature cancel. v_amp is made in the bias cell as Vbe plus a PTAT drop, about 0.87 V at typical with the osc_core load.

The detector couplings also pass the emitters' common mode, which moves by 60 to 140 mV while the tail current settles and follows the centre tap when vcc steps. Behind a single-ended coupling this shifts dp and dn, and so pk, as if the swing had changed, and the loop corrects the wrong quantity until db has recovered. The replica therefore has a matching network. C19 and C20 (30 fF each) couple ep and en onto dr, where the differential swing cancels and the common mode remains, and R27 (7.5 kohm, half of R5) joins dr to drb. drb has the same Thevenin resistance (38 kohm, R29 from v_amp) and the same capacitance (37 fF) as db. A common-mode step then moves pk and pkr alike, and it drops out of the error.

The detector collectors sit on dcol, an rppd divider at about 0.55 of vcc, instead of on vcc. This holds the detector collector-emitter voltage near 1.3 V and the base-collector junction reverse biased at the peak of the swing.

Error amplifier and trim
------------------------

pk and pkr sit at 0.1 to 0.3 V, which leaves no room for an amplifier that works from them directly. The earlier PMOS pair with its gates on pk and pkr could only drive its output to about one threshold above pk (near 1.1 V), so at the settled vc it left saturation and its gain fell to about 3. Two sg13_hv_pmos source followers (M6 and M7, 20 uA each from 50 kohm) with 10 kohm in series lift pk and pkr by about 1.3 V to pkh and pkrh. An sg13_hv_nmos pair (M3 and M4, 12 um by 1 um, 20 uA a side, 3 kohm degeneration) compares them, and an sg13_hv_pmos mirror (M8 and M9) folds the difference onto vc. The pair takes its 40 uA through R13 (12 kohm) from es. vc can swing from the clamp to within a few hundred millivolts of vcc.

vc carries the gate of the trim M5 (sg13_hv_nmos, 40 um by 0.5 um, 0.55 kohm in its source) and the integrating capacitor C17 (0.1 pF) behind R31 (10 kohm). R31 places a zero near 160 MHz, which damps the loop, and it lets vc jump by the pair current times 10 kohm as soon as the error appears. Below the target pk is lower than pkr, the pair pulls vc down until the clamp follower Q13 holds it one Vbe above vss, just below the trim threshold, and the tails run at their full current. Above it vc rises and M5 takes current from the tail reference node tb. M5 can take the whole reference, which turns the tails fully off.

.. list-table:: Loop elements
   :header-rows: 1

   * - Element
     - Value
     - Role
   * - C11, C12, R5, R6
     - 30 fF, 15 kohm
     - detector coupling and base bias
   * - C13, R7 (C14, R8 on the replica)
     - 12 fF, 20 kohm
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
     - 12 um by 1 um, 3 kohm, 3 kohm, 12 kohm
     - error pair, 40 uA tail
   * - M8, M9
     - 2 um by 0.5 um
     - mirror load, pole near 1 GHz
   * - C17, R31
     - 0.1 pF, 10 kohm
     - integrator and its zero
   * - M5, R16
     - 40 um by 0.5 um, 0.55 kohm
     - trim of the tail reference
   * - Q13, Q14, Q15, R22
     - Nx=1, 190 kohm
     - start-up clamp, vc at one Vbe
   * - M2
     - 2.4 times M1
     - tail reference of 480 uA at typical, the least for a start-up gain of 2 at slow
   * - C10
     - 0.2 pF
     - tail reference decoupling, pole above 1 GHz

Dynamics
--------

The dominant pole is at vc, where C17 and the gate of M5 meet the output resistance of M4 and M9. From vc the loop runs through M5, the 16-fold tail mirror, the oscillator envelope, the detector hold, the level shifters and the error pair back to vc. The poles outside vc are the detector hold, tb (C10 with Q6 and R4), the level shifters, the mirror and the envelope, which answers a tail step within a few cycles. Together they delay the loop by about 1 ns, which limits how fast the integrator can be made before the loop rings.

The scratch runs named in this section are ngspice runs of the osc_tran deck cut to 12 to 25 ns, on the schematic, with the corner's model sections, supplies and temperature.

Start-up from the operating point is a large-signal event. The tails start at their full current (16 times 480 uA a side at typical), so the swing grows from the kick to its unregulated value within about 1 ns, long before the detector and vc can act. At slow and 125 C that value is about 0.9 V a side, with emitters from 0.2 to 2.1 V. The swing stays there until the trim has taken the excess current, which at slow and 125 C means moving vc from the clamp (about 0.63 V) to about 1.16 V. During that time the error is 0.15 to 0.2 V and the pair delivers most of its 40 uA, so the pair current and the capacitance at vc set how long the overshoot lasts. An AC probe on vc, in a scratch copy of the osc_startup deck at slow and 125 C with C17 directly on vc, read 0.165 pF. The earlier pair (4 um devices and 10 kohm degeneration) delivered about 10 uA at this error, and vc took about 20 ns to reach its working point.

The present pair has about 2.5 times the transconductance, and R31 adds the pair current times 10 kohm to vc at once. At slow and 125 C vc reaches its working point within about 7 ns in a scratch run. A larger transconductance or a smaller C17 shortens the overshoot further at slow, but the same loop then rings at fast and -40 C, where the trim takes several times more tail current per volt of vc. After the overshoot the swing falls below its target at fast (to about half of its final value near 3 ns in the scratch runs), and the detector, whose replica output sits near 0.1 V there, stops answering until the swing has recovered. The present values balance the two ends.

osc_tran measures the DC loop gain with a probe. From 35 ns a 6 uA current into pkr lifts the reference by about 20 mV, and the bench compares the change of the error (pkh less pkrh) with the change of the reference, both averaged over two reference periods before the probe and at its end. The ratio is 1 + T. Because the error changes by only a fraction of a millivolt, any drift left from the vcc step enters the figure, so it is a coarse figure.

The centre-tap filter (R17, R18 and C18) and the detector common-mode networks were left as they were. In a scratch run of the earlier core at typical the gap between db and drb stayed within 4 mV (about 1% of the 0.34 V gap) from 10 ns on, while the late part of the swing followed the loop error, so the slow tail of the earlier settling at typical came from the loop and not from the common mode. At slow and 125 C the present core shows a late drift that follows the centre tap (see the open items).

Start-up gain
-------------

``benches/osc_startup.tcl`` sets the largest tank (coarse 15, mid code 64, vtune 0.30 V) with the bias cell, the divider input and the sampler on the emitters. Both the sampler switch and its antiphase dummy are on in this bench, which is the larger of its two loads. The tails run at their full current because the detector sees no swing at the operating point. A differential AC current across the coil ends gives the admittance Ytotal of the whole oscillator, and the same current across a lone osc_coil gives Ycoil. At the frequency where the imaginary part of Ytotal rises through zero, the bench prints

    loop_gain = 1 - Re(Ytotal) / Re(Ycoil)

which is the negative conductance that the core presents across the coil ends (net of the banks and loads) over the coil's own loss conductance, the negative-resistance view of Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars*, Section 3.2. It is 1 at the edge of start-up. The corner's C1 is the corner's cap_cmim, and the corner's own gm and supply apply.

At slow and -40 C the first Newton step of the operating point meets a singular matrix before gmin stepping solves it, so the bench sets noopiter and goes to gmin stepping at once. The figures below are from ``signoff sim`` runs of osc_startup on the present cells.

.. list-table:: osc_startup loop_gain (schematic, build/signoff/osc-start-CORNER)
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - typical
     - 2.51
     - 2.49
   * - slow
     - 2.12
     - 2.11
   * - fast
     - 2.82
     - 2.79

With M2 at 2.4 times M1 the slow corner keeps about 0.1 of margin. A scratch copy of the slow, 125 C deck on the earlier core read 2.19 with M2 at 3 times M1, 2.07 at 2.25 times and 1.82 at 1.5 times.

Regulated swing
---------------

``benches/osc_tran.sp`` runs coarse 8, mid code 32 and vtune 0.6 V with the bias cell, the reference buffer clocking the sampler, and the divider input on the emitters. It starts from the circuit's own operating point with a small kick on the bases. The swing is taken over 10 to 15 ns and 15 to 20 ns, vcc drops by 5% at 20 ns, and the swing is taken again over 25 to 30 ns and 30 to 35 ns. Each window is two reference periods long, because the sampler's track and hold modulate the swing by about 1% at 400 MHz. The probe starts at 35 ns. The osc_core power is taken from its own vcc source over 15 to 20 ns, and the stress figures over 10 to 20 ns. The settling time is read from the differential swing. Each cycle of ep-en, from one rising zero crossing to the next, gives an amplitude (a quarter of its peak-to-peak value, so that it compares with the swing a side). Windows of whole cycles, each one reference period long, are slid one cycle at a time from the start, and the mean amplitude of each is compared with that of the whole cycles from 17.5 to 20 ns (settle_final_v). settle_ns is the end of the last window more than 1% away from it. Because a window is 2.5 ns long, settle_ns is late by up to a window length against the envelope itself. A run that holds fewer than 200 cycles or fewer than 28 cycles in the final window prints no settling figure, and the bench fails.

The figures below are schematic figures of osc_tran on the present cells. Typical (27 C), slow (125 C) and fast (-40 C) are ``signoff sim signoff/ilmsubsampler.toml osc_tran --corner X`` runs in build/signoff/osc-tran-typ, osc-tran-slow and osc-tran-fast. Slow at -40 C is an ngspice run of a scratch copy of the slow deck with only its temperature changed. A scratch copy set to fast at 125 C (the fast model sections and supplies, 125 C) stopped at 0.57 ns with a time step too small in the bias cell (xbias.xq1, the replica of one tail unit), during the start-up overshoot. It printed no figures, and the cause has not been found.

.. list-table:: osc_tran (schematic)
   :header-rows: 1

   * - Figure
     - typical, 27 C
     - slow, 125 C
     - slow, -40 C
     - fast, -40 C
   * - settle_ns
     - 9.8
     - 14.3
     - 10.7
     - 11.1
   * - settle_final_v
     - 0.436
     - 0.442
     - 0.444
     - 0.425
   * - swing_before_v
     - 0.455
     - 0.465
     - 0.462
     - 0.444
   * - steady_before_pct
     - -0.4
     - -3.2
     - -0.3
     - -0.3
   * - swing_after_v
     - 0.455
     - 0.455
     - 0.461
     - 0.444
   * - steady_after_pct
     - -0.7
     - -0.2
     - -0.2
     - -1.8
   * - swing_change_pct (vcc 5% lower)
     - +0.1
     - -2.1
     - -0.2
     - +0.2
   * - loop_gain
     - 102
     - -19
     - 70
     - 44
   * - freq_ghz
     - 12.492
     - 12.012
     - 12.057
     - 13.060
   * - osc_power_mw
     - 17.9
     - 20.9
     - 17.9
     - 16.3
   * - vc_v
     - 1.078
     - 1.162
     - 0.963
     - 0.982
   * - peak_vce_v
     - 1.70
     - 1.83
     - 1.75
     - 1.73
   * - dc_vce_v
     - 1.29
     - 1.37
     - 1.34
     - 1.45
   * - peak_bc_fwd_v
     - 0.10
     - 0.31
     - 0.37
     - 0.10

None of the four reaches the 8 ns aim. Against the earlier core (15, 19 and 13 ns by the earlier measure at typical, slow and fast), the start-up overshoot at slow and 125 C now falls to within 5% of the final swing by about 7 ns instead of lasting past 20 ns, so the stress figures over 10 to 20 ns and the power describe the regulated state. At slow and 125 C the differential swing is within 1% of its value at 10 to 12 ns by about 9 ns (scratch run) but then drifts down by about 2% until 18 ns, which sets settle_ns at 14.3 ns and steady_before_pct at -3.2%. At fast and -40 C the swing falls to about half of its final value after the overshoot and rings for several nanoseconds. The loop gain at slow and 125 C is again negative, because the error drifts by about 1 mV after the vcc step while the probe changes it by a fraction of a millivolt.

The start-up overshoot itself remains. From the operating point the emitters reach 0.2 to 2.1 V at slow and 125 C for the first few nanoseconds (scratch runs), which puts about 2.2 V across the followers and forward biases the tail base-collector junctions by about 0.8 V while it lasts. osc_tran takes its stress figures from 10 ns on, so they do not show it.

Open items
----------

* settle_ns is 9.8 to 14.3 ns against the 8 ns aim. The integrator cannot be made faster without ringing at fast and -40 C, because the trim gain of M5 differs by several times between slow and 125 C and fast and -40 C. A trim whose current per volt of vc holds over the corners, or a detector whose replica output does not fall to about 0.1 V at fast and -40 C, is needed before the pair can be made faster.
* At slow and 125 C the swing drifts by about 2% from 10 to 18 ns. In the scratch runs the centre tap (ctf) fell from about 1.9 V to 1.54 V during the overshoot and recovered at 10 to 15 mV/ns after it, so the centre-tap filter (R17, R18 and C18) is the first suspect. A smaller C18 has not been run.
* The start-up overshoot (about 2.2 V collector-emitter on the followers and 0.8 V base-collector forward on the tails at slow and 125 C) lasts until vc reaches its working point. It comes from the tails starting at the full current that osc_startup needs.
* The loop gain figure rests on an error change of a fraction of a millivolt, so it holds only where the run has settled before the probe. At slow and 125 C it reads -19.
* The osc_core power is 17.9 mW at typical against 13 mW. M2 draws its full 480 uA at every point, and the trim returns the excess to vss.
