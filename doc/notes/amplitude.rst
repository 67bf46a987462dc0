Amplitude loop and start-up
===========================

The oscillator tails are set by an amplitude loop inside osc_core. A peak detector on the emitters is compared with a replica detector at no swing, and the difference drives a trim transistor that takes current away from the tail reference. The tail reference is three times the 200 uA copy of vb_tail, so the tails start at their full current (up to 16 times the reference a side) and the loop trims them down once the swing passes its target of 0.45 V peak a side.

Loop
----

Q7 and Q8 (Nx=1) see the emitters through 60 fF each and rectify onto a 50 fF hold capacitor (pk) with a 20 kohm bleed. Their bases are biased at db through 45 kohm. The replica Q9 (two Nx=1, the same area as Q7 and Q8) has its base on v_amp and the same hold and bleed on pkr. R9 and R10 place db at 0.74 of v_amp, so pk equals pkr when the detected swing equals 0.26 of v_amp plus the rectifier's own loss. Because the replica carries the same current density as the rectifier, the Vbe of the detector and its spread over process and temperature cancel, and what is left is the rectification loss, which is close to PTAT. With the 50 fF hold that loss is a large part of the gap, so the R9 to R10 ratio was set from the swing that osc_tran measured at typical. v_amp is made in the bias cell as Vbe plus a PTAT drop (see the clock and bias notes), about 0.91 V at typical and falling about 0.5 mV/K, which offsets that loss.

The detector collectors sit on dcol, an rppd divider at about 0.55 of vcc, instead of on vcc. This holds the detector collector-emitter voltage near 1 V and the base-collector junction reverse biased at the peak of the swing.

M3 and M4 (sg13_hv_pmos, 10 um by 1 um) compare pk and pkr. Each has 10 kohm in its source, which sets the pair's transconductance near 70 uS whatever the hv pmos corner. Q10 and Q11 fold the difference onto vc, which carries C17 (0.5 pF) and the base of the trim Q12. Below the target pk is lower than pkr, vc falls to about 0.2 V and Q12 is off, so the tails run at their full current. Above it vc rises and Q12, with 1 kohm in its emitter, can take the whole tail reference, up to about 0.8 mA at 125 C, which turns the tails fully off.

.. list-table:: Loop elements
   :header-rows: 1

   * - Element
     - Value
     - Role
   * - C11, C12, R5, R6
     - 60 fF, 45 kohm
     - detector coupling and base bias
   * - C13, R7 (C14, R8 on the replica)
     - 50 fF, 20 kohm
     - hold and bleed, 1 ns time constant
   * - R9, R10
     - 0.26 and 0.74 of 608 kohm (rhigh)
     - detector bias below v_amp, sets the target
   * - R11, R12, C16
     - 9 and 15 kohm rppd, 0.38 pF
     - detector collector rail near 0.55 vcc
   * - R13, R20, R21
     - 27 kohm, 10 kohm, 10 kohm (rhigh)
     - error pair tail and degeneration
   * - C17
     - 0.5 pF
     - dominant pole
   * - Q12, R16
     - Nx=1, 1 kohm
     - trim of the tail reference
   * - M2
     - three times M1
     - tail reference of 600 uA at typical, for start-up at slow

Poles
-----

The following are estimated from the element values, not measured. The dominant pole is at vc, where C17 meets an output resistance of about 300 kohm (Q11, M4 and the input of Q12 with its emitter resistor), near 1 MHz. From vc to the detected swing the gain is about 1.8 (Q12 with 1 kohm, 16 tail units a side, and about 0.15 V of swing per milliampere of tail current a side, detected at 0.8). With the pair at 70 uS this gives a DC loop gain of about 38 and a crossover near 40 MHz. The next poles are the detector hold (C13 with R7) at 160 MHz and the tail reference node tb (C10 with Q6, R4 and the tail bases) near 200 MHz, which leave about 65 degrees of phase margin. The oscillator's own envelope is faster still. At the start-up gains below (2.1 to 2.7) the small-signal envelope grows with a time constant of about 0.2 ns, a pole near 1 GHz, and in regulation the swing answers a tail step within a few cycles. The loop therefore sees the oscillator as a static gain.

The settling is set by the crossover, a time constant of about 4 ns, so an oscillator run must start with vc near its final value or wait about 20 ns. The loop gain above is an estimate, and no bench measures it directly yet. The vcc step of osc_tran measures the regulation that it gives.

Start-up gain
-------------

``benches/osc_startup.tcl`` sets the largest tank (coarse 15, mid code 64, vtune 0.30 V) with the bias cell, the divider input and the sampler on the emitters. Both the sampler switch and its antiphase dummy are on in this bench, which is the larger of its two loads. The tails run at their full current because the detector sees no swing at the operating point. A differential AC current across the coil ends gives the admittance Ytotal of the whole oscillator, and the same current across a lone osc_coil gives Ycoil. At the frequency where the imaginary part of Ytotal rises through zero, the bench prints

    loop_gain = 1 - Re(Ytotal) / Re(Ycoil)

which is the negative conductance that the core presents across the coil ends (net of the banks and loads) over the coil's own loss conductance, the negative-resistance view of Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars*, Section 3.2. It is 1 at the edge of start-up. The same script with the tails off (Q5 base tied to vss in a copy of the netlist) gives -0.38 at typical and 27 C.

The corner's C1 is the corner's cap_cmim, and the corner's own gm and supply apply. The figures below are from the osc_startup bench of the sign-off run in CI on commit 63bbe44 (schematic), which printed the same values as an earlier run of the script with the kit's corner models.

.. list-table:: osc_startup (schematic)
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
   * - typical
     - 2.46
     - 2.46
   * - slow
     - 2.11
     - 2.11
   * - fast
     - 2.68
     - 2.66

Regulated swing
---------------

``benches/osc_tran.sp`` runs coarse 8, mid code 32 and vtune 0.6 V with the bias cell, the reference buffer clocking the sampler, and the divider input on the emitters. vc starts at 0.8 V with the base kick, the swing is taken over 16 to 24 ns and 24 to 32 ns, vcc drops by 5% at 32 ns, and the swing is taken again over 40 to 48 ns and 48 to 56 ns. The osc_core power is taken from its own vcc source over 24 to 32 ns.

The figures are from ``signoff sim`` runs of osc_tran on the present schematic (typical at 27 C, slow at 125 C, fast at -40 C). The stress figures are taken over 16 to 32 ns, before the step.

.. list-table:: osc_tran (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - swing_before_v
     - 0.508
     - 0.573
     - 0.482
   * - steady_before_pct
     - -3.1
     - -12.6
     - -0.7
   * - swing_after_v
     - 0.519
     - 0.533
     - 0.501
   * - steady_after_pct
     - -0.3
     - -1.2
     - -0.6
   * - swing_change_pct (vcc 5% lower)
     - +2.1
     - -7.0
     - +4.0
   * - freq_ghz
     - 12.435
     - 11.956
     - 13.004
   * - osc_power_mw
     - 19.4
     - 24.4
     - 17.2
   * - peak_vce_v
     - 1.81
     - 2.03
     - 1.77
   * - dc_vce_v
     - 1.31
     - 1.43
     - 1.32
   * - bc_follower (V)
     - 0.13
     - 0.13
     - 0.13
   * - bc_tail (V)
     - 0.22
     - 0.56
     - 0.06
   * - bc_detector (V)
     - -0.19
     - 0.02
     - -0.28

After the step the swing is steady within 1.2% at every corner and lies between 0.501 and 0.533 V, within 3% of its mean, but about 13% above its 0.45 V target. At typical and fast the 5% step of vcc moves it by 2 to 4%. At slow and 125 C the swing was still settling before the step (12.6% between windows), so its change of -7.0% and its stress figures, taken over that window, include the settling. The osc_core power at typical is 19.4 mW against its 13 mW budget, most of it in the tails.

Open items
----------

* The regulated swing is 0.50 to 0.53 V a side, above the 0.45 V target. R9 and R10 set it and need one more step, about 0.03 of v_amp moved from R9 to R10.
* The osc_core power is 19.4 mW at typical against 13 mW.
* At slow and 125 C the loop settles more slowly than the 16 ns that osc_tran allows, and the tails reach 0.56 V of base-collector forward bias and the followers 2.03 V of collector-emitter voltage while it does. The tail reference there is 0.8 mA, which the trim must remove.
* The DC loop gain and the crossover are estimates.
