Amplitude loop and start-up
===========================

The oscillator tails are set by an amplitude loop inside osc_core. A peak detector on the emitters is compared with a replica detector that sees no swing, and an error amplifier integrates the difference on vc. vc drives a trim transistor that takes current away from the tail reference. The tail reference is 2.4 times the 200 uA copy of vb_tail, and each side has 16 times that current at most. At power-up a hold keeps the trim fully on until the tail reference flows, and the loop then lets the tails up until the swing reaches its target of 0.45 V peak a side.

Detector and reference
----------------------

Q7 and Q8 (Nx=1) see the emitters through 30 fF each and rectify onto a 12 fF hold capacitor (pk) with a 20 kohm bleed. With the gate of M6 the hold decays in about 0.6 ns. Their bases are biased from db through 15 kohm. db is a rhigh divider of v_amp (R9 and R10, 62 and 97 kohm) at 0.61 of v_amp. The replica Q9 (two Nx=1, the same area as Q7 and Q8) has the same hold and bleed on pkr, and its bases sit on dr, which is biased from v_amp itself. pk equals pkr when the detected swing equals the gap between v_amp and db, 0.39 of v_amp, plus the rectifier's own loss. Because the replica carries the same current density as the rectifier, the Vbe of the detector and its spread over process and temperature cancel. v_amp is made in the bias cell as Vbe plus a PTAT drop, about 0.87 V at typical with the osc_core load.

The detector couplings also pass the emitters' common mode, which moves by 60 to 140 mV while the tail current settles and follows the centre tap when vcc steps. Behind a single-ended coupling this shifts dp and dn, and so pk, as if the swing had changed, and the loop corrects the wrong quantity until db has recovered. The replica therefore has a matching network. C19 and C20 (30 fF each) couple ep and en onto dr, where the differential swing cancels and the common mode remains, and R27 (7.5 kohm, half of R5) joins dr to drb. drb has the same Thevenin resistance (38 kohm, R29 from v_amp) and the same capacitance (37 fF) as db. A common-mode step then moves pk and pkr alike, and it drops out of the error.

The detector collectors sit on dcol, an rppd divider at about 0.55 of vcc, instead of on vcc. This holds the detector collector-emitter voltage near 1.3 V and the base-collector junction reverse biased at the peak of the swing.

Error amplifier and trim
------------------------

pk and pkr sit at 0.1 to 0.3 V, which leaves no room for an amplifier that works from them directly. The earlier PMOS pair with its gates on pk and pkr could only drive its output to about one threshold above pk (near 1.1 V), so at the settled vc it left saturation and its gain fell to about 3. Two sg13_hv_pmos source followers (M6 and M7, 20 uA each from 50 kohm) with 10 kohm in series lift pk and pkr by about 1.3 V to pkh and pkrh. An sg13_hv_nmos pair (M3 and M4, 12 um by 1 um, 20 uA a side, 9 kohm degeneration) compares them, and an sg13_hv_pmos mirror (M8 and M9) folds the difference onto vc. The pair takes its 40 uA through R13 (9 kohm) from es. vc can swing from the clamp to within a few hundred millivolts of vcc.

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
     - 12 um by 1 um, 9 kohm, 9 kohm, 9 kohm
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
     - Nx=1, 300 kohm
     - start-up clamp, vc at one Vbe
   * - M10, R32
     - 2 um by 1 um, 100 kohm rhigh
     - hg rises once the tail reference flows
   * - M11, Q16
     - 2 um by 0.5 um, Nx=1 diode from vcc
     - power-up hold of vc at vcc less one Vbe
   * - M2
     - 2.4 times M1
     - tail reference of 480 uA at typical, the least for a start-up gain of 2 at slow
   * - C10
     - 0.2 pF
     - tail reference decoupling, pole above 1 GHz

Dynamics
--------

The dominant pole is at vc, where C17 and the gate of M5 meet the output resistance of M4 and M9. From vc the loop runs through M5, the 16-fold tail mirror, the oscillator envelope, the detector hold, the level shifters and the error pair back to vc. The poles outside vc are the detector hold, tb (C10 with Q6 and R4), the level shifters, the mirror and the envelope, which answers a tail step within a few cycles. Together they delay the loop by about 1 ns, which limits how fast the integrator can be made before the loop rings.

The loop gain is highest in the top bands at the fast corner and 125 C, because at coarse 0 the emitters carry the least capacitance and the swing per unit of tail current is largest (the tails settle about 30% lower there than at coarse 8). With 3 kohm in the pair's sources the loop ran a limit cycle at coarse 0, mid code 0 and vtune 0.9 V at fast, 125 C, in a scratch copy of the osc_bands root deck run for 80 ns outside the sign-off command. The differential swing rose and fell between 0.17 and 1.58 V every 3.5 ns (about 290 MHz), and vc, tb and the emitter common mode moved with it, while typical, 125 C settled at the same code. This oscillation lies above the 160 MHz zero of R31 and C17, where the loop gain is set by the pair's transconductance and R31, and where the detector hold, tb, the level shifters and the envelope together reach 180 degrees. The pair's source resistors (R20 and R21) are therefore 9 kohm, which halves the pair's transconductance and with it the loop gain at every frequency, and R13 is 9 kohm so that the pair keeps its 40 uA and its slew rate. In the same deck the swing then settled at 0.908 V differential, within 0.4% between reference periods from 55 ns on. A lower R31 alone, a faster detector hold (R7 and R8 at 10 kohm) and half the gain taken in R31 and C17 instead were run in the same deck and are listed in the design notes. The last one removed the limit cycle but left a ringing of about 2% with a period near 25 ns.

With the larger source resistors the pair no longer switches fully at no swing, where pkrh lies only about 90 mV above pkh. M4 then sinks less current, so the clamp follower Q13 carried less and vc at the clamp rose by 12 mV at typical, -40 C. M5 takes about 50 uA of the tail reference even at the clamp, so the tail base and the start-up gain fell slightly. R22 is 300 kohm instead of 190 kohm, which lowers vfl and puts the clamp back where it was.

Power-up
--------

Every supply ramps from zero in the bench, so the start-up is a large-signal event that an operating point cannot show. The bias cell starts itself and brings vb_tail and v_amp up 4 to 11 ns after the supply, latest at slow and 125 C. Until then no tail reference flows, and the detector, whose target also comes from v_amp, sees nothing to regulate. While the tail reference is absent, M10 (a tenth of M1) carries no current, R32 holds hg at vss, and M11 holds vc at vh, one Vbe below vcc (1.6 to 1.9 V). That is above the vc at which M5 takes the whole reference at every corner, so the trim is fully on and the tails stay off when the reference arrives. Once M10 carries its 20 uA, hg rises through R32 and M11 lets go. The error amplifier then walks vc down from vh, and the tails come up under the loop's control instead of at their full current.

The bias cell's PTAT core has a stable state with no current, and its 1 Mohm leak on pg did not lift it out of that state in a 200 ns run from a 1 ns ramp. MSU (sg13_hv_nmos, 1 um by 0.5 um) now pulls pg down while st is high. st is pulled up by RST (50 kohm) and pulled down by MSD once ncas carries the core current, so the start-up device is off in operation. A 4 um MSU started the core 1 ns sooner but overshot the PTAT current by 16% at fast and -40 C. The replica loop's capacitor on x is 0.6 pF instead of 10.8 pF, which slewed on 200 uA for about 100 ns, the vb_tail capacitor is 0.15 pF with a follower pull-down of about 160 uA (10 um rppd) that keeps the vb_tail pole above the loop's crossover, and the v_amp capacitor is 0.1 pF instead of 1.35 pF, which took about 60 ns to charge from 20 uA. At fast and -40 C the PTAT current still overshoots by about 15% after the start and settles over about 30 ns, and v_amp and the swing follow it.

The hold removes the old start from full current, in which the tails started at 16 times 480 uA with vc at its clamp and the swing reached about 0.9 V a side at slow and 125 C. It does not yet make the start clean. The loop is still slewing when the swing crosses its target and carries it past (the overshoot figures below). At typical the swing first reaches its target about 22 ns after the ramp, but v_amp then falls from 0.93 to 0.88 V over the next 20 ns and vb_tail wanders by about 4%, and the windowed swing moves by about 1% with them, so the 0.5% point comes only at 42 ns (scratch run of the osc_tran deck, cut at 47.5 ns, with the same settling figures as the bench). A hold level taken from one finger of M5, just above the full-trim point, brought the first rise forward by about 7 ns at typical in a scratch run, but in osc_tran settle_fine_ns moved by less than 0.2 ns at typical and at fast, -40 C, fell by 3.5 ns at slow, -40 C and 5.5 ns at slow, 125 C, and the overshoot rose to 21% at slow, 125 C and 58% at fast, 125 C, so that hold is not kept. A pair with twice the current (R13 halved, runs osc-tran8-slow125 and osc-tran8-fast-40, whose final window was 10 ns earlier) overshot by 17% at slow, 125 C and 11% at fast, -40 C against 16% and 14% with the present pair, and twice C17 in a scratch run at slow, 125 C started 5 ns later and still overshot by 17%, so neither is kept.

osc_tran measures the DC loop gain with a probe. From 35 ns a 6 uA current into pkr lifts the reference by about 20 mV, and the bench compares the change of the error (pkh less pkrh) with the change of the reference, both averaged over two reference periods before the probe and at its end. The ratio is 1 + T. Because the error changes by only a fraction of a millivolt, any drift left from the vcc step enters the figure, so it is a coarse figure.

The centre-tap filter (R17, R18 and C18) and the detector common-mode networks were left as they were. In a scratch run of the earlier core at typical the gap between db and drb stayed within 4 mV (about 1% of the 0.34 V gap) from 10 ns on, while the late part of the swing followed the loop error, so the slow tail of the earlier settling at typical came from the loop and not from the common mode. At slow and 125 C the present core shows a late drift that follows the centre tap (see the open items).

Start-up gain
-------------

``benches/osc_startup.tcl`` sets the largest tank (coarse 15, mid code 64, vtune 0.30 V) with the bias cell, the divider input and the sampler on the emitters. Both the sampler switch and its antiphase dummy are on in this bench, which is the larger of its two loads. The tails run at their full current because the detector sees no swing at the operating point and the start-up hold has let go. A differential AC current drives the coil ends.

The bench writes osc_core out at the top level and passes every node that a block has on the tank nets (bp, bn, ep, en and ct) through a 0 V source of its own. The blocks are the core, the detector couplings of the core (C11, C12, C19 and C20 and what lies behind them), the coil, the coarse bank, the mid bank, the varactor, the sampler and the divider input. The conductance of a block across the coil ends is twice the real power that it draws, summed over its nodes, divided by the squared differential voltage, so the blocks add up to the real part of the total admittance. At the frequency where the imaginary part of the total admittance rises through zero the bench prints

    loop_gain = Gneg / (Gcoil + Gother)

where Gneg is the negative conductance of the core, Gcoil the coil's own loss and Gother the sum of every other block, the usual negative-resistance form (Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars*, Section 3.2). It prints each block's share of the coil's loss as share_NAME, and split_residual, the difference between the blocks' sum and the total over the coil's conductance. A residual above 1% means that a load was left out, and the bench fails. A dead core gives a negative figure.

At slow and -40 C the first Newton step of the operating point meets a singular matrix before gmin stepping solves it, so the bench sets noopiter and goes to gmin stepping at once. The figures below are ``signoff sim signoff/ilmsubsampler.toml osc_startup --corner X --at temp=T`` runs on the final cells (schematic, run folders build/signoff/amp-startup-XT, for example amp-startup-slow125). Each takes a few seconds.

.. list-table:: osc_startup (schematic)
   :header-rows: 1

   * - Corner, temperature
     - loop_gain
     - Gneg / Gcoil
     - Gother / Gcoil
     - coarse bank share
     - resonance (GHz)
   * - typical, -40 C
     - 1.857
     - 3.265
     - 0.759
     - 0.549
     - 13.115
   * - typical, 125 C
     - 1.805
     - 3.328
     - 0.844
     - 0.632
     - 13.069
   * - slow, -40 C
     - 1.592
     - 2.911
     - 0.829
     - 0.632
     - 12.242
   * - slow, 125 C
     - 1.560
     - 2.886
     - 0.850
     - 0.665
     - 12.117
   * - fast, -40 C
     - 2.057
     - 3.542
     - 0.722
     - 0.495
     - 14.062
   * - fast, 125 C
     - 1.964
     - 3.636
     - 0.851
     - 0.613
     - 14.040

With 3 kohm pair source resistors and a 190 kohm clamp feed the same bench read 1.8562, 1.8050, 1.5911, 1.5596, 2.0571 and 1.9634 in the order of the table, against 1.8565, 1.8049, 1.5917, 1.5598, 2.0565 and 1.9637 now.

The row osc_startup_gain is unmet at five of the six ends. The earlier figure, 1 - Re(Ytotal)/Re(Ycoil) = (Gneg - Gother)/Gcoil, read 2.11 at slow and 125 C and passed, which was a false pass of the same circuit. Three changes were run against the slow, 125 C end, on the cells of commit 17c0a10, where the same figure was 1.587:

.. list-table:: Attempts at a start-up gain of 2 at slow and 125 C
   :header-rows: 1

   * - Change
     - loop_gain
     - Run
   * - M2 at 3 times M1 instead of 2.4 (and 2 times, for the slope)
     - 1.620 (1.551)
     - scratch copies of the bench at slow, 125 C with the cell netlist edited, outside the sign-off command
   * - C1 at 18 um and at 28 um instead of 23.09 um
     - 1.437, 1.579
     - the same scratch copies
   * - fixed C2 (C3, C4) at 15 um and C5 at 6.2 um, so that the band bottom stays within 0.6%
     - 2.218 (2.22 to 3.13 at the six ends, runs osc-s2-CORNERTEMP)
     - osc_tran on that core: at slow and 125 C the loop reached no regulation (26.95 mW with the tails at full current, error -22 mV, swing down 9.2% for a 5% vcc step, run osc-tran-slow125), and at fast and -40 C the core oscillated in common mode, emitters 0.84 to 2.43 V with 0.27 V differential (run osc-tran-fast-40, with the centre-tap resistors halved as well, so the two changes were not separated)

More tail current barely moves Gneg, because the followers' transconductance already exceeds the reactance of C1 and C2 in series, where Gneg has its plateau. Moving fixed capacitance from C3 to C2 reaches 2, but it lowers the emitter swing that a given tail current gives and it lets the core oscillate in common mode, so the core keeps its earlier C2 and C3 until a C2 with a common-mode damping of its own is designed. The coarse bank, which dissipates 0.55 to 0.66 of the coil's loss at the slow and typical ends, is the largest load, and its switch resistance is the next lever.

Regulated swing
---------------

``benches/osc_tran.sp`` runs coarse 8, mid code 32 and vtune 0.6 V with the bias cell, the reference buffer clocking the sampler, and the divider input on the emitters. Every supply ramps from zero over 1 ns and every node starts at zero (uic). The deck needs no kick, because the sampler's track and hold edges disturb the two emitters unequally and leave about 0.1 mV across the tank before the tails come on. At zero supply the sampler's hold node behind its open switch has no DC path, so the deck sets rshunt to 1e12 ohm. The swing is taken over 42.5 to 45 ns and 45 to 47.5 ns, vcc drops by 5% at 47.5 ns, and the swing is taken again over 50 to 52.5 ns and 52.5 to 55 ns. Each window is a reference period long, because the sampler's track and hold modulate the swing by about 1% at 400 MHz. The probe starts at 55 ns and its effect is read over 60 to 62.5 ns. The osc_core power is taken from its own vcc source over 45 to 47.5 ns.

The settling time is read from the differential swing. Each cycle of ep-en, from one rising zero crossing to the next, gives an amplitude (a quarter of its peak-to-peak value, so that it compares with the swing a side). Windows of whole cycles, each one reference period long, are slid one cycle at a time from the start, and the mean amplitude of each is compared with that of the whole cycles from 45 to 47.5 ns (settle_final_v). settle_ns is the end of the last window more than 1% away from it and settle_fine_ns the same for 0.5%, so both are late by up to a window length against the envelope. overshoot_pct is the largest window against the final swing, less one (zero when no window exceeds it). A run with fewer than 150 cycles, or fewer than 28 in the final window, prints no settling figure and fails.

The stress peaks are taken over the whole run from the supply ramp, in the control section: the collector-emitter and forward base-collector voltage of every npn13G2 of the core (peak_vce_v, peak_bc_fwd_v), and the largest voltage between any two terminals of every sg13_lv device of the coarse bank, the mid bank and the varactor (peak_lv_v) and of the sampler (peak_lv_sampler_v). These lines follow the cells' netlists device by device, so a device added to one of those cells needs its lines in the deck.

The figures below are ``signoff sim signoff/ilmsubsampler.toml osc_tran --corner X [--at temp=T]`` runs on the final cells (schematic, run folders build/signoff/amp-tran-typical, amp-tran-slow125, amp-tran-slow-40, amp-tran-fast-40 and amp-tran-fast125). Each took about 6 minutes of one core.

.. list-table:: osc_tran from power-up (schematic)
   :header-rows: 1

   * - Figure
     - typical, 27 C
     - slow, 125 C
     - slow, -40 C
     - fast, -40 C
     - fast, 125 C
   * - settle_ns
     - 33.1
     - 46.3
     - 46.5
     - 26.1
     - 33.0
   * - settle_fine_ns
     - 35.0
     - 46.8
     - 46.9
     - 39.8
     - 35.8
   * - settle_final_v
     - 0.434
     - 0.443
     - 0.427
     - 0.421
     - 0.428
   * - overshoot_pct
     - 0.2
     - 5.3
     - 0 (-0.1)
     - 1.0
     - 44.2
   * - swing_before_v
     - 0.452
     - 0.464
     - 0.444
     - 0.441
     - 0.446
   * - steady_before_pct
     - 0.4
     - -1.4
     - 3.3
     - -0.1
     - -0.2
   * - swing_after_v
     - 0.443
     - 0.379
     - 0.348
     - 0.443
     - 0.453
   * - steady_after_pct
     - 3.7
     - 12.3
     - 18.2
     - -4.0
     - -3.4
   * - swing_change_pct (vcc 5% lower)
     - -2.1
     - -18.1
     - -21.6
     - +0.6
     - +1.6
   * - loop_gain
     - -6
     - -2
     - -4
     - 41
     - 62
   * - freq_ghz
     - 12.508
     - 12.029
     - 12.089
     - 13.072
     - 13.022
   * - osc_power_mw
     - 18.0
     - 20.4
     - 17.6
     - 16.3
     - 19.3
   * - vc_v
     - 1.113
     - 1.062
     - 0.969
     - 1.024
     - 1.263
   * - peak_vce_v
     - 2.33
     - 2.22
     - 2.24
     - 2.43
     - 2.43
   * - dc_vce_v
     - 1.29
     - 1.32
     - 1.34
     - 1.43
     - 1.35
   * - peak_bc_fwd_v
     - 0.22
     - 0.31
     - 0.53
     - 0.19
     - 0.68
   * - peak_lv_v
     - 1.35
     - 1.20
     - 1.49
     - 1.46
     - 1.60
   * - peak_lv_sampler_v
     - 1.27
     - 1.20
     - 1.21
     - 1.33
     - 1.35

The overshoot from the supply ramp is 0.2% at typical, 5.3% at slow, 125 C and 1.0% at fast, -40 C, against 8.2%, 16.2% and 13.6% with 3 kohm in the pair's sources (runs osc-tran9 of the earlier cells), and 44% at fast, 125 C against 55%. Slow, -40 C still rises without overshoot. With the halved loop gain settle_fine_ns falls at typical (35.0 against 42.4 ns) and at fast, -40 C (39.8 against 42.7 ns), rises a little at fast, 125 C (35.8 against 33.8 ns) and rises at both slow ends. At slow the swing is still moving in the final window (settle_ns 46.3 and 46.5 ns against 38.3 and 37.1 ns, steady_before_pct 3.3% at slow, -40 C), and it drops by 18% and 22% after the 5% vcc step instead of 7% and 13%. The stress peaks come from the start-up. The largest collector-emitter voltage is 2.22 to 2.43 V, 0.01 to 0.02 V more than before at typical and slow and the same at fast (at slow, 125 C it is now the clamp follower Q13 from vcc to vc at the clamp level, which R22 lowered by about 17 mV there, at 2.215 V against 2.198 V before, which is what Q5 reads in the new run), while the forward base-collector peak (0.19 to 0.68 V against 0.27 to 0.74 V), the banks (1.20 to 1.60 V against 1.23 to 1.80 V) and the sampler (1.20 to 1.35 V against 1.20 to 1.39 V) fell. All of them are still above the 2.0 V, 0.4 V and 1.32 V limits. The settled swing is 0.421 to 0.443 V a side, inside the 10% band about 0.45 V, against 0.430 to 0.451 V before, and the cause of the lower swing at fast, -40 C was not traced.

The loop gain probe is unchanged. From 55 ns a 6 uA current into pkr lifts the reference by 15 to 24 mV, and the bench compares the change of the error (pkh less pkrh) with the change of the reference, both averaged over a reference period. The ratio is 1 + T. Where the swing is still moving after the vcc step the probe reads the drift and a negative figure (typical and both slow ends), and the figure holds only where the run has settled before the probe (41 at fast, -40 C and 62 at fast, 125 C).

Open items
----------

* The start from power-up overshoots by up to 5% and by 44% at fast, 125 C, and settles to 1% only 26 to 47 ns after the supply ramp. The hold makes the tails start from zero, but the loop is still slewing when the swing crosses its target. The late part of the settling follows a drift of v_amp and vb_tail over about 20 ns after the first rise, whose source in the bias cell is not yet known, so a hold nearer the working point of vc alone does not shorten it.
* The trim is still the source-degenerated M5, whose current per volt of vc differs between the corners. A 1.6 kohm source resistor evened the gain out but limited M5 to about 0.6 mA, less than the tail reference reaches at fast, -40 C while vb_tail overshoots after power-up, so R16 is back at 0.55 kohm.
* The start-up gain by Gneg / (Gcoil + Gother) is below 2 at both ends of slow and typical and at fast, 125 C.
* The stress peaks during start-up exceed the limits of the specification (osc_tran, table above).
* R22 restores the clamp level of the start-up bench at typical, but at slow, 125 C it puts the clamp about 17 mV lower than before, where Q13 now sets the peak collector-emitter voltage. A feed of about 233 kohm would restore it there at the cost of up to 0.0008 of start-up gain (1.5903 against 1.5911 at slow, -40 C with 240 kohm).
* The loop gain varies with the band and the corner. It is halved everywhere so that the top bands at fast, 125 C do not run a limit cycle, and at slow the swing is then still moving in the final window of osc_tran and after the vcc step, where the loop gain probe reads a negative figure at typical and at both slow ends. A loop gain that holds over bands and corners (a trim whose current per volt of vc holds, or a detector gain that follows the envelope gain) would let the slow corner run faster again.
* The bias cell's faster follower lowered vb_tail in the oscillator deck at slow, 125 C from 0.862 to 0.840 V (start-up gain 1.587 to 1.560).
