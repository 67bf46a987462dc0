Design notes
============

Each entry is a design failure met while building the blocks and benches, with its cause and the fix. All runs were schematic simulations in ngspice at the corner named, or Icarus runs of the logic.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The tail mirror held only 166 uA and its npn saturated.
     - An sg13_hv_pmos of 4 um by 1 um cannot carry 200 uA from a 2.5 V supply.
     - The mirror pair is 20 um wide.
   * - The core never reached a swing above 0.15 V with Nx=2 followers.
     - The tail current limits the swing, and C1 was only 1.5 times C2.
     - C1 was raised to about three times C2, with a 0.6 nH coil.
   * - With C1 at 1.2 pF the oscillation died out.
     - The base and emitter resistance of an Nx=2 device took up most of the negative resistance.
     - The followers are Nx=10 and C1 is 0.8 pF.
   * - The transient stopped at its first step with "timestep too small" on a varactor coupling capacitor.
     - A varactor gate resistor tied straight to vdd made a stiff node at the start of the run.
     - Every varactor tap comes from the rppd ladder, and the top tap is 1.15 V.
   * - A kick of 0.25 V or more on the bases drove the emitters below vss and the oscillation died.
     - The coil is a short at DC, so a differential .ic on the bases sets a large coil current.
     - Benches kick the bases by 30 mV, which puts the tank close to its final swing.
   * - An on coarse switch saw 1.32 V from gate to drain at typical.
     - The on switch node sat at vss and still swung about 0.12 V below it.
     - On switch nodes sit at about 0.15 V, which lowers the gate overdrive by the same amount.
   * - The largest mid unit step was 6.8 MHz at coarse 0.
     - The step grows with the cube of the frequency, and the coupling capacitor had been sized at coarse 8.
     - The coupling capacitor is 2.0 fF.
   * - The on-state bias node of the coarse bank rose to about 0.7 V with four bits on, and the bands moved up by up to 460 MHz.
     - Each bias divider fed current into the on-state divider through its pull-down.
     - The bias dividers are 200 kohm rhigh and the on-state node comes from a 2 kohm divider.
   * - The first band step was about 180 MHz.
     - The coarse unit was 11 fF.
     - The unit is 6.6 fF with a 2.4 um switch, and C3 was raised to keep 12.8 GHz at coarse 8.
   * - With the sampler, the I/Q divider and the bias cell on the emitters, the differential oscillation died within 25 ns and a 21 GHz common-mode oscillation took its place.
     - In common mode each half of the coil runs to the decoupled centre tap, and the followers form a second Colpitts at about 21 GHz. The peak detector read the common-mode swing as amplitude and cut the tails.
     - The bias divider reaches the centre tap through 500 ohm of rppd, which damps the common mode and leaves the differential mode alone. The tails were raised to 3.2 mA a side (two Nx=8 devices each, since the model covers Nx of 1 to 10 only), which brought the swing with the real loads from 0.12 V to 0.27 V a side.

Phase detector
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sampling switch could not track 12.8 GHz at a 0.6 V common mode (14 ps with a 12 um nmos).
     - Body effect leaves about 0.1 V of overdrive at 0.6 V.
     - The sampling nodes sit at 0.35 V from a divider inside the sampler, so v_half is not used there.
   * - At a 0.25 V common mode the sampling node fell to -0.1 V, and the switch gate saw up to 1.35 V at the fast supply.
     - The swing below ground adds to the gate drive.
     - The common mode was raised to 0.35 V, which costs about 2 ps of track time constant.
   * - A pump with its tail switched by the pulse lost most of its gain.
     - Its mirror nodes discharged between pulses and needed about 0.5 ns to restart.
     - The core runs all the time and only its output currents are steered.
   * - With the outputs dumped to the rails, the effective gm was half the static gm.
     - Each pulse spent its first part charging the output nodes from the rail.
     - A dump node near mid-rail, held by a diode pair, keeps them close to vtune.
   * - About 300 nA kept flowing into vtune after each pulse.
     - Switches in the sources of the output devices left floating nodes that discharged through them.
     - Transmission gates at the drains steer the current instead.
   * - The nmos dump switch of the pmos output let its node collapse to the rail.
     - An nmos between 0.85 V and 0.55 V has too little overdrive.
     - The dump switches were swapped (pmos for the sourcing side, nmos for the sinking side).
   * - The phase monitor threshold read 0.20 V with 0.175 V across the ladder taps.
     - The input pair compresses near 0.2 V of input.
     - The tap difference is 0.155 V.

Reference buffer and bias
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PTAT core stayed off in the supply-ramp transient at typical.
     - The start-up device lifted the Vbe node to 0.26 V, which half-enabled the release device, and the circuit stalled.
     - The start-up device pulls the mirror gate to vss.
   * - At the fast corner (-40 C) the operating point settled with the PTAT core off.
     - Leakage held Vbe at 0.47 V, enough to release the start-up through an nmos gated by Vbe.
     - The release is a current comparator fed by a copy of the core current.
   * - The vb_tail replica loop rang after a 20 uA load step (30 mV undershoot).
     - A 5.4 pF compensation capacitor left too little phase margin against the vb_tail pole.
     - The capacitor is 10.8 pF.
   * - The first delay chain gave 83 ps a stage, a 790 ps pump pulse and a strobe that overlapped it.
     - The stage delay was estimated, not simulated.
     - The chain uses l = 0.14 um (about 36 ps a stage) with taps 1, 8 and 11.
   * - The strobe fell 4 ps after trk rose at typical.
     - The strobe NOR pulled down too slowly.
     - Its nmos were widened to 2 um, which gives 22 to 40 ps of margin.

CML divider, buffers and helper
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The far-end swing of the output buffer was 335 mVppd at the slow corner.
     - The emitter followers were slew-limited, since a 1.2 mA sink cannot discharge 300 fF of spine load at 6.4 GHz.
     - Each follower sink base is AC coupled from the opposite collector, and the buffer tail is 1.4 mA.
   * - At the fast corner the divider clock pair saw 0.53 V of base-collector forward bias.
     - The clock base bias of 1.65 V was too high and the divider outputs reached vcc.
     - The clock bias is 1.42 V, the loads hang from a shared 31 ohm rppd, and the divider swing is 0.29 V.
   * - The first illegal start state of the Johnson ring was in fact a legal state, so the recovery case tested nothing.
     - The TSPC flip-flops invert, so two storage nodes hold complements.
     - The case starts from state 1001 and the bench prints the start state.

Whole loop
----------

The loop was first closed on the behavioural stand-ins of ``benches/standins.spice`` (bench ``standin_loop``). From a 1 MHz offset it locks at 12.8 GHz on the rising crossing of ep-en. The transistor cells were then put into the loop together, not one at a time, so no swap-by-swap record exists. The failures below were met at that step.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every open-loop frequency in the preset search came out equal (13.58 GHz).
     - The control pins were written as Tcl lists, so ngspice saw node names in braces and left the codes floating.
     - The pin lists are joined before they go into the deck.
   * - The band step read from the first two points of the preset search changed by 30 MHz with the measurement window.
     - The oscillator was kicked on its emitters, which started a common-mode ringing that modulated the period by several hundred MHz.
     - The bench kicks the bases by 30 mV around the centre-tap level, as the oscillator benches do.
   * - The frequency read from a 24-cycle window after start-up drifted by 15 MHz, and in a 30 ns run the differential oscillation died.
     - The common-mode oscillation of the core (see Oscillator).
     - Fixed in the core. The preset search also counts its cycles from 4 ns, after the swing has settled.
   * - The settling run on the fitted oscillator never settled within 1 ps in 100 reference cycles, and its error ended 25 ps from the sampling edge.
     - The lock point lies about 20 ps before the 50% crossing of trk (switch turn-off and track lag), so a run started 5 ps from that crossing really started 25 ps from lock, and the slow tail of the filter zero (165 ns) outlasted the run.
     - A first fitted run finds the lock point, and the settling run starts 5 ps from it. Lock is judged on the settling of the error and the cycle count, not on its distance from the trk edge.
   * - In the ten transistor cycles the error walked 0.8 ps a reference period.
     - The whole deck ran 4.5 MHz below the frequency that the preset search had measured with only the oscillator's direct loads.
     - A probe of the whole deck before the first sample measures the open-loop frequency, and the preset vtune is moved by it.

   * - At the fast corner the first open-loop run stopped at its first step with "timestep too small" on the vtune source.
     - The 60 mV differential start on the bases sets a large coil current through the DC short of the coil, and at the fast corner the first step could not follow it.
     - Every bench starts the tank with 20 mV (10 mV a side), which at the fast corner still reaches 0.4 V of differential swing within 2 ns.
   * - At the fast corner and at -40 C the first time step failed on the coupling node of the varactor, with or without the start kick.
     - The rf form of the sg13_lv_nmos model (rfmode=1) in the varactor slices, which the fast and cold runs could not start from their operating point.
     - The varactor slices use the plain model (rfmode=0), which starts at every corner. Its Q leaves out the gate resistance of the rf form. The mid bank keeps the rf form, which starts.
   * - In the CI run the loop bench was stopped by its 40-minute limit at every corner.
     - With all benches sharing the eight cores, the preset search, two probes, two fitted settling runs and the transistor run take about 50 minutes a corner.
     - The limit is 100 minutes. Shortening the bench is listed as open.
   * - At slow the fitted settling run stopped at 112 ns with "timestep too small" on a transistor of the bias cell, and at slow and 125 C one osc_bands point failed its operating point in the bias cell.
     - Not found yet. The bias cell's PTAT core and replica loop are the suspects, since three mismatch samples of the iq bench also fail their operating point.
     - Open, and listed.

Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the logic bench every acquisition failed CONFIRM three times and ended in FAIL, with 18 to 25 MHz of error when the preset was released.
     - FINE wrote the final preset code in the same clock in which HANDOFF released the preset, so vtune still sat at the upper FINE level (about 0.7 V).
     - FINE waits the preset settling time on the final code before it reports done. The same bench then locked in 16.2 us with 0.4 MHz of error at the handoff.
   * - With the stand-in's Kvco set to 300 MHz/V the logic bench released the preset with 3.7 to 6.6 MHz of error.
     - The phase monitor was sampled at 100 MHz, so beat_hi and beat_lo pulses shorter than a clock were missed at beat frequencies above about 30 MHz, and FINE under-read both the error and Kvco.
     - Each monitor output toggles its own flip-flop and the toggles are synchronised and counted. The same run then released the preset within 1.2 MHz.
   * - After that change every lock in two cases of the logic bench was lost within 0.1 us.
     - The drift tracker was loaded one clock after LOCKED began, so for that clock the mid bank took the tracker's old code (32) and the oscillator stepped by up to 55 MHz.
     - The tracker follows the search code in every state but LOCKED, so nothing steps when its output takes over.

Behavioural model
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the model bench at typical, the oscillator runs at the landing code lost their swing within 3 ns ("no oscillation", 1.1 mV per side), after osc_core had been redrawn.
     - Those runs started from amplitude-loop node values (.ic on tb, pk, es, db and ctf) taken from the table-end runs, which put the redrawn amplitude loop at a point where the tail was off.
     - Every oscillator run starts from its own operating point with the base kick only, and is counted over 32 cycles once the swing agrees within 3% between the two halves of the count. The next model bench at typical ran through in 284 s.
   * - A model transient never got past its first time step.
     - The Icarus bridge of d_cosim hangs on a port of 33 bits, and passes only zeros from a port of 64 bits or more (checked with a three-line module of each width).
     - The wrapper around pll_ctrl splits its inputs and outputs into ports of at most 32 bits.
   * - Every output of the logic stayed unknown in the model (the coarse code read 7.5 through its bridge).
     - rst_n was low from time zero, which Icarus takes as no edge, so no register was ever reset.
     - The model gives the logic one reset pulse from 2 to 10 ns after every start.
   * - A 20 us cold start of the model did not finish in 5 minutes.
     - The held node tracked the beat between oscillator and reference during acquisition, up to about 1 GHz, which forced steps of a few picoseconds.
     - The model samples for 30 ps after each reference edge only, and the wrapper passes the mid code as a count in place of 64 lines. A 30 us cold start then takes about 95 s.
   * - With the first osc_core, the model bench at typical gave bw_mhz = 2.95, below the 4 MHz limit, with pm_deg = 56.8.
     - Kd was 3.0 uA/rad against the 5.6 uA/rad of the plan, because the emitter swing was 0.28 V per side and the held amplitude 0.13 V.
     - The redrawn osc_core swings 0.63 V per side, which gives Kd = 6.1 uA/rad, bw_mhz = 5.27 and pm_deg = 62.9 in the model bench at typical.
   * - At slow the model bench stopped on its run at -40 C, which measured the temperature coefficient, with "Transient op failed, timestep too small".
     - The bias cell finds no operating point at slow and -40 C (listed as bias_operating_point), and the whole bench failed with it, bandwidth included.
     - The temperature coefficient is measured 40 K from the corner's temperature toward the middle of the range. At slow the run at 85 C stops in the same bias transistor, so the bench still gives no figure there. Open, with the bias cell.
   * - In the last model bench runs, bw_mhz is 3.83 at typical and 3.82 at fast, below the 4 MHz limit, with the pump trim at its top code 7.
     - Kvco at the landing code is 108 MHz/V at typical and 93 MHz/V at fast, against 187 MHz/V in the run of the earlier cells and 200 MHz/V in the plan, and seven units cannot make up the loop gain.
     - None in the model. The varactor's gain or the pump trim's range must grow, and the row stays listed.

Control logic, with the model parameters
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the model's first typical parameters the logic bench left 7 to 10 MHz of error at the handoff in every case and never locked.
     - The preset settles in 1.3 us (preset_settle_s), and FINE waited only 320 ns after each preset change, so both beat counts and the final preset were taken on a moving vtune.
     - FINE.settle is counted in steps of 16 clocks and its default is 0.96 us. The handoff error came down to 0.4 to 1.8 MHz and lock to 18.1 us. A faster preset path would give back about 2 us of the 20 us budget.
   * - In one case of the same bench CONFIRM saw a beat crossing with the right count, went back to FINE and lock came after 20 us.
     - The preset was released with the held phase near 180 degrees, so the loop slipped one cycle during its pull-in and the last crossing fell 50 ns into CONFIRM.
     - A CONFIRM window with the right count and a crossing is followed by one more window with the loop closed, and only a wrong count goes back to FINE.

Loop bench
----------

The loop bench now takes the fitted oscillator, the lock point and Kd from two runs of the whole transistor deck with vtune held and the reference running, and judges lock from runs started at +e and -e. The failures below were met while building it, at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fitted settling runs needed 12 Newton iterations a step, stopped with "timestep too small" at 9.36 ns (trouble with node ref), and with small changes to the stand-ins failed their operating point in the bias cell (xqa).
     - The phase node of the fitted oscillator is 1 F with a 1e15 ohm leak, fed by the frequency offset. At DC it sat at the offset times the leak, near -4e21, so the carrier phase had no precision left and the emitters carried noise into every block.
     - The fitted decks hold the phase node at zero with an .ic. A 10 ns cut of the same deck then ran at 3 iterations a step and passed 9.36 ns. The earlier stop of the fitted run at slow may have the same cause, which is not yet confirmed by a rerun.
   * - The pump charge per reference period, read through the vtune source of the fit runs, was off by up to 4 fC.
     - The varactor carries about 340 uA of carrier current through the source, and one reference period holds a whole number of oscillator cycles only in lock.
     - The charge is integrated over 32 oscillator cycles from the crossing before each sample, so the carrier current cancels.
   * - The lock point fitted to the pump charge came out at -3.9 ps, against about -18 ps.
     - Both fit runs sampled the same side of the detector's zero, so the sine fit extrapolated.
     - The second fit run has its reference half an oscillator cycle later, so that the two runs sample opposite halves of the detector. The fit then gave -18.2 ps.
   * - With the static divider's tails drawing from its common load node the fitted deck found no operating point in the bias cell.
     - Not found.
     - The tails pull ip and qp down, as a divider at rest holds one latch state, and that deck starts.
   * - The settling verdict cannot be reached within the CI time at typical. With the cells of the earlier typical run the fit runs gave Kd = 3.18 uA/rad at trim 4 and Kvco = 185 MHz/V, so trim 7 gives 0.75 of the planned Kd Kvco, the slowest loop pole is 115 ns and the gap between the +e and -e runs needs about 184 reference cycles to fall under 1 ps. With the cells of the later run Kvco fell to 108 MHz/V, the ratio to 0.42, the pole to 204 ns and the need to 319 cycles.
     - Kd is below the 5.6 uA/rad of the plan, and trim 7 is the largest code. The fitted deck still holds every transistor block, and a reference cycle of it takes about 28 s on one thread, so 184 cycles take about 90 minutes a run.
     - Open. The bench runs 24 cycles, prints the cycles that the measured loop needs, and the verdict fails. Kd Kvco near its planned value and a cheaper fitted deck are both needed.
   * - The whole transistor deck of the last typical run found no operating point ("timestep too small" on xqa of the bias cell) in its ten-cycle runs, first in one of the two and in the next run in both, while the fit runs of the same deck, which hold vtune with a source instead of an .ic, started.
     - The bias cell's operating point (listed as bias_operating_point), with the oscillator cells as they stood during that run.
     - Open.

Tuning banks and osc_bands
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every band point of osc_bands stopped with "More than 99 function calls to par()".
     - Each stress pair of the banks was a .meas of par('abs(v(a)-v(b))'), over 400 in one deck.
     - The point writes the moving nodes with wrdata and the peaks are taken in Tcl (``bands::peaks``).
   * - The point runs lost their operating point (singular matrix at xosc.xcore.ctf, then "timestep too small" in the bias cell).
     - The start state set an .ic on every node of the core and the bias cell, many of them tied by low resistance.
     - Only the nodes of cap_cmim of 100 um2 or more and the bases get an .ic; the operating point finds the rest.
   * - Points started from one settling run at coarse 8 drifted 4 to 6% in amplitude between the two windows (typical, 27 C).
     - The amplitude loop settles over about 8 ns, and its state at the centre code is wrong for the band ends.
     - Two settling runs at the top and the bottom of the tuning range, run in parallel, and each point starts from a blend of the two by its place in the range. The drift fell below 1.3%.
   * - The settling run lost its operating point at -40 C with KLU (build/signoff/bands, typical, first run).
     - KLU gives up on the operating point of the present core at -40 and 125 C, where the default solver converges.
     - The oscillator decks keep KLU and add a 1 Tohm shunt on every node (rshunt=1e12).
   * - At 125 C the settling runs stop with "timestep too small", on xosc.xcore.xq11 at its first time point at typical (with or without .ic) and on xbias.xq1 at 0.63 ns at fast (build/signoff/bands, fast).
     - The operating point of the amplitude loop and bias cell under rebuild at 125 C.
     - Open, for the core and bias rebuild. osc_bands exits non-zero at 125 C until then.
   * - Replacing the mid units by bulk-on-vss units lowered the whole range by about 500 MHz (typical, 27 C).
     - The off-state capacitance of a unit is mostly its 60 um bias rppd and the gate overlap, 1.72 fF a unit and 110 fF a side for the bank.
     - The bias rppd is 30 um (1.49 fF off, 2.05 fF on), and the coarse units are 1.35 times larger to reach 12.55 GHz at the fast corner.
   * - The typical run at -40 C stopped at its 20-minute limit after 26 of 37 points (build/signoff/bands, two runs at once on a loaded machine).
     - Each point costs about 45 s of CPU with the 128 mid units, and the points were read only after the last one ended.
     - Points are read as each run ends, the pool defaults to four runs at once, and the limit asked for is 30 minutes.

Amplitude loop and bias
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first amplitude loop did not regulate. At slow, -40 C and maximum C2 the tails sat below their reference and the swing settled at 0.155 V a side, and elsewhere the swing ran from 0.25 to 0.83 V.
     - The error pair had too little gain and overdrive to trim the tails fully, and its reference was a vdd divider with nothing to follow the detector's own Vbe.
     - osc_core now compares its peak detector with a replica detector on v_amp, and an integrating error pair drives a trim transistor that can take the whole tail reference. osc_tran at typical settles at 0.519 V a side and moves 2.1% for a 5% vcc step.
   * - The next loop (30 kohm pair degeneration, 0.7 pF, 150 fF hold) was still moving after 30 ns. osc_tran at typical read 0.77 V a side and 19% less in the next 8 ns window.
     - Its crossover was near 10 MHz, so the trim needed tens of nanoseconds to move vc to its final value, and the 3 ns hold pole sat close to that crossover.
     - 10 kohm degeneration, 0.5 pF on vc and a 50 fF hold put the crossover near 40 MHz with the hold pole at 160 MHz. The swing is then steady within 0.6% between windows after the step.
   * - The small-signal start-up gain at maximum C2 was 1.55 at slow and 125 C in osc_startup.
     - With a tail reference of 200 uA the tails give too little negative conductance against the bank losses.
     - M2 is three times M1, so the tails start at three times their former current. osc_startup gives 2.11 at slow at both temperature ends.
   * - The bias cell alone failed its operating point at slow and 125 C (gmin and source stepping failed, the pseudo-transient stopped at QA).
     - The switched start-up of each core made the Newton path fragile. Small changes to the circuit moved the failure to other corners.
     - A 1 Mohm rhigh leak on each mirror gate replaces the switched start-ups. bias_op starts at all three corners.
   * - The oscillator decks at slow and -40 C failed their operating point at QA of the bias cell even with the leak start-up.
     - A sampler switch held open leaves its hold or dummy capacitor with no DC path. With both sampler switches on the same deck converges.
     - osc_startup turns both sampler switches on. The sampler needs a DC path on hp, hn, dp and dn.

Sampling path and preset DAC
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the preset level at 0.9 V, vtune was still 95 mV short after 2 us at typical (preset_dac, run in ngspice).
     - The pump's preset gate was a single nmos, which has almost no overdrive with 0.9 V on both sides.
     - The preset gate is a transmission gate (pmos w 8 um added). vtune then settles within 5 mV in 1.99 us.
   * - The first preset DAC drew 413 uW and its levels were out of order (preset_dac at typical).
     - The input wire of a bit inverter crossed the top of the resistor string in the drawing and joined them.
     - The inverters and pins sit above the string, and the netlist was checked for resistors on logic nets.
   * - The step of the first preset DAC was 10.18 mV at the fast corner, against 9.53 mV at typical.
     - The end resistors were single long rppd, while the units are short ones whose contacts weigh more, so the ratio moved with the corner.
     - Every resistor of the string is the same unit, with a half unit made of two in parallel. The fast step is 9.99 mV.
   * - The pump offset moved from +1.94 uA at vtune 0.3 V to -2.12 uA at 0.9 V (sampler_pump at typical, before the change).
     - Each pulse connected about 17 fF of output node, parked on the dump node near 0.6 V, to vtune.
     - The output devices keep their drains on vtune and the pulse switches their sources. The offset now runs from 0.85 uA to 0.13 uA over the same range, about 1.2 uA/V.
   * - The sampler switch gate saw 1.30 V at typical and about 1.36 V at fast with 0.6 V of emitter swing (sampler_pump).
     - The sampling node swings about 0.1 V below ground at a 0.35 V common mode.
     - The common mode is 0.42 V (0.35 of vdd). The largest terminal voltage is now trk itself, 1.31 V at fast including its overshoot.
   * - The held amplitude at the slow corner was 0.157 V against 0.227 V at typical, so Kd fell by 30% (sampler_pump at slow).
     - Not found. A common mode a gate-source voltage below vdd, which keeps the switch overdrive, gave only 0.166 V in the same run.
     - Open. The trim covers it if the logic sets the trim from the measured loop gain.
   * - The helper_div bench gave no helper frequency at typical, and signoff voided the run (helper_div, build/signoff/sampling).
     - The ring settled into the legal states about 16 ns after the start, so between 12 ns and the power-down at 30 ns j3 rose only once and the second rising edge was never found.
     - The period is read from two successive crossings of j3, whose duty cycle is 50%. The static copies that measure the I and Q load also got their own supply and tail reference, so that they no longer add to the helper's current figures.

Model temperature ramps
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In a first ramp run from -40 C at the typical parameters, acquisition left the mid code at 48, on the far side of the centre from the limit of 12 that the ramp needed.
     - The shift before lock put the oscillator half a band step less half a count from 12.8 GHz. The coarse search reads the count up to one count low, so it took the neighbouring band.
     - The shift before lock leaves a whole count of margin, and the remaining two counts are shifted in after lock, where the drift tracking carries the code to the limit. The bench fails a ramp whose code at the ramp start is short of the limit by more than the inner window's half width.
   * - The first model bench at typical with the ramps was stopped 10.5 minutes into the run, with its ramps 3.7 minutes into their runs and on course to pass the 15-minute limit of the bench.
     - Each ramp ran 154 us at about 20,000 time points a microsecond, after 6.5 minutes of block measurements on a loaded machine.
     - The shift after lock was shortened and the ramp run cut to 148 us, and the helper ring stands in state 0000 while pd_helper is high, as the powered-down helper does. The next run took 748 s, with 360 s of CPU in each ramp.
   * - In the typical ramps the mid code reaches the end of the bank 10 us (from -40 C) and 4 us (from 125 C) before the end of the ramp, and vtune holds lock with 11 MHz and 8 MHz left to the outer thresholds.
     - The drift over 165 K at 0.417 MHz/K is 69 MHz, and the landing limit is 20 units (82 MHz) at 4.12 MHz a unit, which together exceed the 132 MHz half span of the mid bank.
     - None in the model. The figures pass, with less than 20 K of temperature to spare. A larger mid span or a smaller landing offset would restore the margin.

Sign-off run
------------

These failures were met in the CI run of commit 63bbe44 (bash .ci/run on a clean clone), and each is mended or narrowed by the change named in its row.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The logic bench gave 11 failures, against none in its runs while the logic was built.
     - The model's typical parameter file was measured again on the present cells, whose Kvco at the landing code is 107 MHz/V against about 190 MHz/V before. FINE then leaves 2.53 MHz at the handoff, and the target between bands 5 and 6 does not lock within 20 us.
     - FINE counts beats at three preset levels and takes Kvco from the counts (logic notes). The bench passes with the typical parameters and with Kvco doubled.
   * - The loop bench's ten-cycle transistor runs found no operating point at typical and slow (node values NaN), with singular-matrix warnings inside preset_dac, and the model bench stopped at fast on the same warning in its preset run.
     - The bench's initial condition on vtune and the filter, together with the DAC's top string, which floated while the header was off.
     - The DAC's string is pulled to vss while it is off (Preset DAC solvability), and the loop bench starts vtune from a DAC code (loop bench notes).
   * - At fast the settling runs of the loop bench stopped with ngspice exiting abnormally, and the whole deck ran 26.8 MHz from the fitted oscillator.
     - The fitted deck's static divider stand-in, and a lock point extrapolated far from the fitted vtune.
     - The fitted deck keeps the real iq_divider, and the mid code takes up the deck's offset after the fit (loop bench notes).
   * - The slow iq run stopped with ngspice exiting abnormally in its helper-off deck, and 4 of the 10 iq mismatch samples stopped in the same way.
     - With the helper powered down, its CML tails were held only by leakage, and the helper-on decks had no well-conditioned DC state.
     - A standby divider on the helper's tail bias, and the helper released just after the start of the run (I/Q path bench).
   * - At fast and -40 C the first mid-step point of osc_bands moved 8.4% in amplitude between its two windows.
     - The warm-up before the first window was cut from 8 to 4 cycles for CI time, and that point starts farthest from the blended settling state.
     - The real cause was the amplitude loop's slew at start-up. The core has a clamp on its loop integrator, and osc_bands chains settled points (osc_bands bench, oscillator amplitude loop).
   * - The slow run of sampler_pump did not finish within its 30 minutes.
     - The deck walks the phase over 32 cycles with the real reference buffer, sampler, pump and filter, and it shared the cores with every other bench.
     - The bench runs its levels in one run and the walk over 14 cycles, 7 to 9 minutes a corner (Sampler and pump).

Loop bench settling runs
------------------------

The length of the settling runs comes from a cycle-by-cycle model of the sampled loop, with the Kd and Kvco that the fit runs measured and the filter's planned 3.3 kohm, 50 pF and 2.5 pF. Each sample's pump charge lands on C2 and is shared with C1 through R, and the oscillator integrates vtune over the period. The model gives the number of reference periods after which the gap between the +e and -e runs stays within the 1 ps tolerance. At the planned 5.6 uA/rad and 200 MHz/V it is 110 periods. The error of this loop (damping near 1, natural frequency 1.9 MHz) crosses zero after about 31 periods and then undershoots by 13.5% of its start, which is 1.5 ps of an 11 ps gap, so a closed-loop bandwidth of 4 to 8 MHz does not mean a settling within a few tens of periods under that tolerance. A run shorter than the model's count can read settled while its gap swings through zero, so lock needs both the settled reading and a run at least that long.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the CI run the fitted settling runs at fast found no operating point, with NaN in the bias cell's HBTs and singular-matrix warnings inside the helper.
     - The static divider made of the divider's tails and load resistors. Single-thread copies of the fast deck still failed with the preset DAC replaced by a resistor divider, with the fitted oscillator replaced by DC sources, or with the helper replaced, and started once the divider cell itself was put back.
     - The fitted deck keeps the iq_divider cell with both clock inputs on ground, so its latches hold one state, and its coupling capacitors load the emitters to ground. The powered-down helper keeps only its Johnson outputs. The bench's own fast settling decks then started and ran (a 4 ns cut, 5 Newton iterations and about 43 ms a step on a shared machine).
   * - The bench estimated 311 reference periods of settling at typical and 211 at fast, against 24 run.
     - The estimate followed the envelope of the slower pole down to a quarter of the tolerance, which overstates the need. The loop gain was also 0.43 and 0.65 of the plan (Kd 3.10 and 4.81 uA/rad at trim 4, Kvco 110 and 106 MHz/V, trim at its top code).
     - The model above gives 202 and 154 periods for the same figures, plus the 10 judged ones. A period of the fitted deck takes about 34 s of one thread, so the bench runs 30 periods (LOOP_SETTLE_LIMIT sets more), prints settle_cycles_needed and takes no lock from a shorter run. Open: Kd Kvco near the plan, and then about 120 periods (over an hour of one thread) outside CI's time.
   * - At fast the whole deck ran 26.8 MHz from the fitted oscillator in the ten transistor cycles, and the error of both runs walked about 2.5 ps a period.
     - The lock vtune of 0.366 V was extrapolated from the fit runs at 0.55 and 0.65 V, and the varactor's gain is not constant over that range.
     - After the fit the mid code takes up the offset in the mid steps that the preset search measured, so vtune locks within half a step of 0.6 V. With the fast fit of the CI run the code moves from 39 to 46 and the lock vtune to 0.616 V.

osc_bands bench
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At 125 C at every corner the settling run stopped ngspice within its first nanosecond ("Timestep too small" on xbias.xq1, singular-matrix warnings at xosc.xcore.ctf).
     - From the cold start the swing overshoots to about 1.3 V a side before the amplitude loop acts, which drives the tail npn13G2 into saturation. The same deck with KLU off, with gear, or with reltol 1e-4 stopped as well, and it ran through at 0.78 ps steps (100 a cycle). Copies of the typical 125 C deck on the cells of the CI run.
     - A run stopped for its time step runs once more at 100 steps a cycle.
   * - At typical and slow -40 C and in two mismatch samples a band point stopped ngspice, at 100 ps or 1.35 ns.
     - Both times are corners of the reference pulse, where ngspice cuts its step. The typical -40 C deck of coarse 6, mid code 64 ran through at 100 steps a cycle.
     - As above.
   * - The bench read about 1.1 V a side of swing (2.1 V differential) where osc_tran reads about 0.5 V a side, and at fast -40 C its first point moved 8.4% between its windows.
     - A 40 ns plain transient at coarse 0, mid code 0, vtune 0.9 V (typical, 27 C) shows the loop integrator vc slewing at 58 mV/ns for 22 ns while the swing stays at 1.1 V a side, then the swing falling to 0.55 V a side by 25 ns. The 160-cycle settling runs ended during the slew, and the 2% amplitude check between windows of 1.45 ns cannot see a slewing integrator.
     - One longer settling run, continued until settled, and points chained from the end state of the run before. A run is also checked for movement of every slow node between its windows.

Loop bench operating point
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the CI run the ten-cycle transistor runs found no operating point at typical and slow (node values NaN, singular-matrix warnings inside preset_dac).
     - The .ic on vtune and the filter's zero node. A single-thread copy of the typical deck without that .ic started in 14 s with the same cells. Held instead by the preset DAC through the pump's preset switch, the deck still found no operating point (singular node inside a preset_dac resistor, then NaN in the bias cell).
     - The closed-loop decks start from a preset DAC code (the code nearest the lock point for the transistor runs, the code 2 MHz off for the settling runs), released half a reference period before the first sample, and carry a 1 Tohm shunt from every node (rshunt, 1 pA a volt). The typical deck then starts with vtune at 0.6035 V and runs through the handoff, and so do the fitted decks.

I/Q path bench
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The slow iq run found no operating point in its helper-off deck (gmin stepping, source stepping and the transient operating point all failed, with NaN in the npn self-heating), and ngspice exited abnormally.
     - With pd high, Mbn pulled the helper's tail bias to vss, so every tail and emitter node in the CML stacks hung between junctions that carry only leakage. At 125 C that left the matrix close to singular. A 10 Mohm bleed on those nodes, tried in a copy of the CI deck, let the same operating point converge.
     - In power-down Mbn pulls vbh through an rppd divider (Rsa 9.5 kohm, Rsb 18.5 kohm) to about 0.68 of vb_tail, so each tail keeps a small standby current (about 5 uA a side in the first stage at 125 C, far less when cold) and every stack node has a bias. The slow iq run then gave 879.68 mVppd.
   * - Four of the ten typical mismatch samples found no operating point in the helper-on deck, also with the default solver in place of KLU.
     - With the helper running, its clock comes from a self-biased inverter that sits at mid-rail at DC, so the TSPC Johnson counter has no well-conditioned DC state. In sample 2 the operating point converged with the TSPC part held in reset and the CML running, and failed with the TSPC part running alone.
     - The helper-on deck starts with pd high and releases it 200 ps into the run with a 50 ps edge, as the logic does after reset. All ten typical samples then ran (606 to 833 mVppd).
   * - After that release the helper's clock bias (vclk) and the shared vb_tail were still settling in the measurement window, so the helper-on supply current rose by about 1 mA between 2 and 6 ns.
     - vclk starts at vcc in power-down and falls to its working level with a time constant of a few nanoseconds.
     - Open. The swing and spacing figures moved by under 6 mV and 0.02 degrees against the earlier run at typical, but the helper-on current is not a settled figure.

Oscillator amplitude loop, cold start
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - osc_bands read about 1 V a side over the whole tuning range, with a peak Vce of 2.40 V, 0.93 V of base-collector forward bias and 2.35 V across the off C3 coarse switches, while osc_tran read 0.51 V a side at coarse 8.
     - osc_tran started vc at 0.8 V by .ic, but from its own operating point vc sits at 0.05 V (the pair pulls it to vss while there is no swing) and the tails draw their full 20.6 mA. The pair's 30 uA then slews vc over 0.75 V into 0.5 pF, which takes about 12 ns, the length of the osc_bands settling runs, so those runs recorded the start-up overshoot.
     - A follower clamp (Q13 from two diode Vbe) holds vc just below the trim threshold, and the pair tail was doubled. From the operating point at typical the swing settles at 0.43 to 0.48 V a side within about 15 ns at coarse 15 and coarse 0 (decks in build/osc_core, v6c15 and v6c0).
   * - With the clamp and a 0.45 V target, coarse 15 still moved 2.4% between 6 ns windows at 30 ns, and the swing differed by 15% between coarse 0 and coarse 15.
     - M4's drain at vc (near 1.3 V) ran into triode, and the npn trim's base current loaded vc, so the pair's gain near its operating point was about 2.5 (DC sweep of pk with the loop open, deck pair_v3).
     - The trim is now an sg13_hv_nmos with a short source resistor and the pair devices are narrower. The pair's gain is still only about 3 at vc 1.17 to 1.26 V (deck pair_v5), because M4's headroom is set by pkr plus its threshold whatever its size. Open.
   * - A transient at coarse 0, mid code 0 and vtune 0.9 V stopped with "timestep too small" on xosc.xcore.xq2 at 4.85 ns (deck v1c0).
     - The tails start at full current, so the swing overshoots well beyond 1 V a side and the follower's base-collector junction goes hard forward before the loop acts.
     - With a 0.3 pF and then 0.15 pF dominant capacitor the loop acts within the first nanoseconds, and the same start runs through (decks v2c0 and v6c0).
   * - At slow and 125 C, coarse 15, the swing fell from 0.67 to 0.57 V a side between the last two 6 ns windows of a 24 ns run, with 2.06 V of peak Vce on the followers and 0.66 V of base-collector forward bias on the tails (deck v6s125c15).
     - pk stays only 60 mV above pkr while the swing is 0.15 V above its target, so the pair stays in its linear range and vc creeps up at about 15 mV/ns. The loop's crossover at this corner is far below its typical value.
     - Not fixed. The pair's bulk on vcc with an 80 um trim and a shorter source resistor lowered vc by about 0.2 V but gave the same creep (deck v8s125c15), so the detector gain or the crossover at the slow corner must rise.

Control logic, FINE without an assumed Kvco
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The logic bench of the CI run on commit 63bbe44 gave 11 failures with the typical parameters (Kvco 108 MHz/V): 2.53 MHz left at the handoff in most cases, and no lock within 20 us for the target between bands 5 and 6, where FINE left 12 MHz.
     - Two beat counts give the size of the error at two levels but not its sign. FINE told a crossing between the levels from one outside them by comparing the sum of the counts with 1.5 times the count expected at 200 MHz/V, which takes the wrong case at half that Kvco.
     - FINE counts beats at the centre as well (during the last MID window, so it costs no time) and reads the sign and the span from the three counts, with no Kvco assumed. A crossing up to 27 codes from the centre is taken as it is, and the pump stays at trim 0 while the preset is on. The logic bench (signoff sim, logic, typical) then passed with no failure, lock in 17.4 to 18.1 us and at most 0.05 MHz at the handoff. It also passed on a copy of the typical parameters with kvco_hz_v doubled and on the slow parameters of the CI run.
   * - In the CI run the slow model bench stopped on its ramp start check, with the mid code at 32 where the ramp from -40 C needs 13 or below.
     - Two faults. COARSE took band 0 without counting it whenever no bit was kept, so the cold-end acquisition landed in band 0 at mid 49 instead of band 1 near mid 25, on the wrong side of the centre. Then, during the shift toward the limit, lock fell at 43.4 us on a tracking step, whose 1 us ramp added to the drift of 2.3 MHz/us put the phase error past the phase monitor's 30 degrees at the slow corner's loop gain (0.70 of typical), and the sequence restarted at START.
     - COARSE counts band 0 in that case and takes the nearer of bands 0 and 1. Tracking ramps each unit in over 2 us instead of 1 us. The slow model bench then locked in 18.09 us, and the ramp from -40 C landed in band 1 at mid 21 and started at mid 16 (limit 13), with no drop until the code ran out.
   * - In the slow ramp from 125 C the mid code stood at 46 when the ramp started, one short of its check (47).
     - The bench's shift of two counts took 22 us, 2.3 MHz/us, faster than tracking follows (one unit of 4.41 MHz every 2.2 us).
     - The shift takes 30 us and the ramp starts at 54 us. The same deck then started the ramp at 47.
   * - The logic bench's drift case ("tracking stepped the mid code both ways") failed at 108 MHz/V although tracking worked.
     - The drift was the inner window's width in Hz, which vtune alone absorbs while it crosses the window, so the code fell back only to where it started.
     - The drift is now the window's width plus eight mid units each way.
   * - A plain RC deck of the model's preset path settled from a 0.3 V step to 1 mV in 1.87 us at the typical parameters, where the cell took 1.20 us (preset_settle_s).
     - The model set the preset resistance as if the filter were one capacitor, but c_filter charges through r_filter as well.
     - The model solves for the resistance with r_filter in the step response (1.88 kohm instead of 4.01 kohm at typical), and the same deck then settled in 1.200 us.
   * - The logic bench's stand-in did not follow the model: it turned the pump off while the preset was on, settled the preset with a time constant of its own and clipped vtune at 1.2 V.
     - It was written before the model.
     - The stand-in now uses the model's equations for the pump, the preset resistance and the filter, with no number of its own.

Sampler and pump
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - sampler_pump took 27 to 30 minutes a corner on one core, and the slow run stopped at its 30-minute limit.
     - Every transient carried two static copies of the sampler, pump and monitor for the emitter load check, which nearly doubled the time of a step (124 s against 70 s for 10 ns at typical in build/sampler), and the deck ran 170 ns at 1.5 ps steps.
     - The load check is an AC run of the walk's own sampler with the reference held low and then high. The stress run covers two cycles, the five offset levels share one stepped run, and the walk covers 14 cycles around the locking crossing. The runs took 8.2, 8.8 and 7.2 minutes at typical, slow and fast.
   * - The hold and dummy nodes had no DC path while their switch was open.
     - A 2 Mohm rhigh to the common mode adds about 30 fF to its node (AC run of a single rhigh), four times the hold capacitor.
     - A minimum nmos with its gate on the common mode leaks each node to it in subthreshold.
   * - Kd at slow was 3.72 uA/rad at the locking crossing, with a held amplitude of 0.151 V (walk at slow in build/sampler).
     - The AC gain of the track path falls only from 0.567 to 0.489 from typical to slow, while the held amplitude falls by 31%. About half of the loss comes from temperature and supply (typical models at 125 C and 1.14 V) and half from the slow process, while the switch opens.
     - In part. A 5 um switch and a 2.4 fF hold capacitor raise the held amplitude at every corner, to 0.175 V at slow, and Kd at slow is 4.12 uA/rad (sampler_pump at slow). The row stays open.

Preset DAC solvability
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench stopped at fast on a singular-matrix warning inside preset_dac (CI run of commit 63bbe44). A copy of its preset deck at fast with code 30 met the zero pivot at the first Newton step of the transient operating point, in the top 31 units of the string, and 2 of 54 states of the same deck did so (three corners, codes 0, 30 and 63, vtune held at 0.3, 0.6 and 0.9 V, preset_en high and low).
     - Not isolated. The warning needs vtune held by .ic away from the DAC level, and comes with preset_en high or low. The pivot always fell in the units between the header and the highest tap, which hang from the header.
     - An nmos pull-down (w 1 um, gate on enable_b) ties the top of the string to vss while the header is off. None of the 54 states warns, the preset_dac bench holds its levels within 0.1 mV, and preset_step is 9.505, 9.029 and 9.996 mV at typical, slow and fast.
   * - Single long rppd for the 31 units above and below the taps also removed the warning, but the step at fast became 10.15 mV (preset_dac deck at fast, run in ngspice).
     - As in the earlier note, a long resistor has a smaller share of contact resistance than the units, so the ratio moves with the corner. Narrow units (w 0.5 um, l 1.27 um) track within 0.06%, but four of them in place of 31 units met the same warning.
     - Not used. The string keeps its equal units.
   * - The loop bench's ten-cycle transistor runs found no operating point at typical and slow, with singular-matrix warnings at a unit of the preset string (CI run of commit 63bbe44).
     - With the cell netlists of that run, the whole top's transient operating point at typical failed in the same way with the string as it was, without its header, and with the pull-down, and solved with single long end resistors or with one rppd in place of the DAC. At slow the same netlists failed at the sampler's hold node whatever the DAC. With the present cell netlists the operating point of the loop bench's deck solves at typical, slow and fast with the pull-down (10 ps transients).
     - Open until the loop bench runs on the present cells.

Varactor
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench at typical measured Kvco 107 MHz/V at the landing code (emitter swing 1.07 V a side), against 187 MHz/V in an earlier run of the same four-slice cell at 0.63 V a side. The loop bandwidth fell to 3.80 MHz.
     - Each slice gate swings by two thirds or more of the emitter swing, so at 1.07 V it sweeps far past the C-V step of its slice and the averaged capacitance moves less with vtune. The cell alone, driven by a 12.8 GHz sine on each emitter, gives 16.4 fF/V per side at 1.07 V and 25.9 fF/V at 0.63 V, the same ratio as the two model runs.
     - The cell is sized for the planned 0.45 V a side. Kvco returns to about 200 MHz/V only once the core holds that swing, and it falls by 8 to 10% for every 0.1 V of swing above it.
   * - At 0.45 V a side the four-slice cell gave 25.4, 31.0 and 29.7 fF/V per side at vtune 0.45, 0.6 and 0.75 V (sine-driven cell, typical), 18% short at the bottom of the window.
     - The C-V step of a slice sits about 0.25 V of vtune below its tap, so the taps of 1.15 to 0.70 V placed the steps at 0.45 to 0.90 V, above the centre of the window.
     - Five slices a side on taps of 1.15 to 0.63 V in steps of 0.13 V, each 0.9 um by 1 um with 3.95 um coupling and 21.3 um of gate rppd, which keeps the gate swing ratio and the bias pole of the earlier slices. The cell gives 29.2, 33.6 and 29.9 fF/V at typical. At slow and fast it gives 32.4 fF/V at 0.6 V, with the top end 16% down at slow and the bottom end 19% down at fast, because the taps follow vdd. The top tap stays at 1.15 V, because the top slice of the 0.75 um cell already saw 1.31 V from gate to vtune at coarse 15, mid code 64 and vtune 0.3 V with 0.62 V a side. With the oscillator at typical, coarse 8 and mid code 32, five 0.75 um slices ran at 12.3842 and 12.4220 GHz at vtune 0.45 and 0.75 V with 0.70 V a side (126 MHz/V), where the cell alone gives 21.0 fF/V, so one fF per side moves the frequency by 6.0 MHz there. The 0.9 um cell at 0.45 V a side therefore gives about 175, 202 and 179 MHz/V at coarse 8, and about 10% more at the landing code near 12.8 GHz. A run of the oscillator with the 0.9 um cell at 0.52 V a side gave 12.3412 and 12.3981 GHz at vtune 0.45 and 0.75 V, a mean Kvco of 190 MHz/V over the window.

Loop bench transistor runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench's typical run (signoff sim, schematic) stopped at its 45-minute limit during the settling runs, so it printed no lock figures, and its ten-cycle transistor runs gave no printed figure. In the CI run of commit 3b85315 the bench printed a gap between the +e and -e errors of 11.79 ps at the start and 9.76 ps at the end of the ten cycles at typical, with transistor_swing_drift_pct 57.32.
     - The oscillator's swing was not settled. Its differential peak held near 2.1 V for seven periods and then fell to 1.1 V between 17 and 25 ns as the amplitude loop pulled the tails, and the frequency moved with it. The fit runs end at 11.25 ns, before the fall, so they saw a steady swing (0.64% between their two windows). The fast runs of the CI run drifted 58.6% in swing over their ten periods.
     - Open. The bench now prints transistor_swing_drift_pct. The whole deck needs a swing that has settled before its first sample (a warm-up past the amplitude loop's slow pole, or an .ic of its slow nodes), and the fit runs must see the same swing.

Sign-off run after the amplitude clamp
--------------------------------------

These failures were met in the CI run of commit 3b85315 (bash .ci/run on a clean clone), which ended ``SIGNOFF OPEN``. None is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every osc_bands run stopped in its settling phase. Each continuation run moved 2.1 to 5.2% between its two windows, by the same amount in every restart (0.916 then 0.879 V differential at typical -40 C).
     - Each restart begins from the carried state and repeats the same excursion of the amplitude loop (up about 5% over 2.5 ns, then down over the rest of the 6.2 ns run), so a state that the restart leaves out still sets the amplitude. The slow nodes inside the banks and the loaded cells are not carried.
     - Fixed by running the points inside continuous transients (see the next section). Before that, the settling run of that point, continued without a restart to 45 ns outside CI (typical -40 C, coarse 0, mid 0, vtune 0.9 V, the CI run's own deck), settles at 0.865 to 0.873 V differential and moves less than 0.5% between two 16-cycle windows from 13.7 ns on, so the circuit settles and the restarts are at fault. A restart of the same deck from all 531 oscillator nodes at the sample of largest coil current (coil and centre-tap nodes left to the operating point, run outside CI) still moved 0.905, 0.949, 0.827 and 0.838 V over its 6.2 ns, so carrying more nodes is not enough while the sampler, buffer, divider and bias restart from their operating point. The codes must step within one continuous transient, so that no point restarts.
   * - The model bench stopped at typical and fast on "swing not settled" in its oscillator runs (0.938 then 0.875 V at typical, 1.063 then 0.364 V at fast).
     - Its oscillator runs last 56 periods from the operating point. With the clamp the amplitude loop now acts within those periods but settles over tens of nanoseconds.
     - Open. The oscillator runs need a settled start, or the amplitude loop a crossover that settles it within a few nanoseconds.
   * - The loop bench stopped at slow: its lock point came out at vtune 7.0 V, with the preset search at mid code 1.
     - The slow bands sit low since the varactor grew and the sampler's load rose (coarse 0 at 12.771 GHz at mid 32 and vtune 0.6 V in the model bench), so the target lies at the top edge of the range.
     - The coil went from 0.6 to 0.585 nH (see the next section). The slow loop bench has not been run since.
   * - The ten transistor cycles of the loop bench gave count -1 and correction -1 at fast, and the swing drifted 57% over the ten cycles at typical.
     - The whole deck starts with the amplitude loop unsettled, so the frequency moves through the run.
     - Open, with the settled start above.

Continuous band runs, amplitude loop, switch drivers and coil
-------------------------------------------------------------

Runs of ``signoff sim`` on one corner at a time, or scratch decks run with ngspice outside the sign-off command where the entry says so. All are schematic simulations.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A step that swaps the 64 mid units and vtune together with a coarse code dropped the swing from 0.84 to 0.52 V, and it took about 7 ns to settle (scratch, typical -40 C).
     - 64 units and 0.6 V of vtune change at once.
     - osc_bands runs the upper and lower band ends in separate chains.
   * - A four-bit coarse step (7 to 8) left the frequency 48 MHz off 4 ns after the step, and the two windows 4.4 to 6.5% apart (scratch, typical -40 C).
     - The bits turning off leave at once, while the eight-unit bit comes in over several nanoseconds.
     - Chains of four neighbouring coarse codes, so that no step flips more than the two lower bits. How long the band search waits after a coarse change is not yet checked against this.
   * - At 125 C, 7 of 8 osc_bands chains stopped with "timestep too small" within 1.8 ns at 50 steps a cycle, in xosc.xcore.xq1/xq2, xdivider.xqmc1 and xbias.xq1.
     - Newton does not converge (about 17 iterations a step) during the start-up overshoot of the amplitude loop.
     - A chain stopped for its time step runs once more at 100 steps a cycle, at 1.43 times the CPU. Tighter abstol only delays the stop. Open at its cause, the start-up overshoot.
   * - One osc_bands run costs about 84 CPU-minutes (typical -40 C), and 11 runs do not fit CI.
     - Device evaluation takes 86% of the time, and the time step is pinned at 50 a cycle. The 64 mid units and the sampler with its reference buffer take 45% and 38% of a step (scratch decks with each block removed in turn). No solver option cut the cost without moving the frequency.
     - Open. Listed as osc_bands_cpu.
   * - The 16-cycle window frequency wobbles by about 6 MHz.
     - The 400 MHz reference kicks the tank once a reference period.
     - Open. A window of whole reference periods (2.5 ns) averages it out.
   * - The error pair's gain was about 3 at the settled integrator voltage.
     - The pmos pair's gates sat on the detector outputs (0.1 to 0.3 V), so its output could not rise above about 1.1 V, while the trim needs about 1.2 V.
     - hv pmos followers lift both detector outputs by about 1.3 V into an hv nmos pair with an hv pmos mirror. Loop gain 110 at typical and 42 at fast in osc_tran.
   * - A 5% vcc step still moved the swing by 7 to 10% with the new pair.
     - The emitter common mode follows the centre tap and coupled through the detector capacitors into the reference node, whose network had a 56 ns time constant.
     - The replica gets a matched common-mode network, and its node is 38 kohm and 37 fF. The step now moves the swing -1.1% at typical.
   * - At slow -40 C the amplitude loop slews at about 40 mV/ns.
     - The error pair's resistor tail starves at cold.
     - Open. A current-source tail from vb_tail is the next step.
   * - osc_tran ran its transient twice, and its param measures failed at exit.
     - ``run`` in the control block together with a ``.tran`` line, and ``.meas`` evaluated again at exit.
     - ``tran`` sits in the control block, which ends with ``quit``.
   * - osc_startup at slow -40 C failed on a singular matrix at the first Newton step.
     - The first Newton step of the operating point, before gmin stepping converges.
     - ``.option noopiter``.
   * - Kd was 4.12 uA/rad at slow against its 4.5 minimum.
     - The switch opens when its gate falls one threshold below the sampling node, which moves at up to 30 mV/ps, so the sampling instant moved with the signal near the slow top of the track clock's fall. The track path, charge sharing and the leak devices were not the cause.
     - Local two-stage drivers for the switch gates, with a cascoded pull-down, and the pump tail cut to 0.8 of its reference. Kd is 6.14, 5.69 and 4.97 uA/rad at typical, slow and fast (sampler_pump).
   * - The first local driver, a plain inverter, lifted the switch gate about 0.11 V above vdd at fast.
     - Gate-drain coupling of the pull-down.
     - A cascode with its gate on vdd, under a 20 um pull-down whose load damps the driver's first stage.
   * - The hold-state AC run of sampler_pump failed its operating point at fast and printed ``track_hold_df_ff = 0``, a value left from the track plot.
     - The hold nodes float at DC.
     - The hold AC runs last, with noopiter and the old plots dropped, and the deck exits 1 when it finds no hold load.
   * - The sampler's lv devices reach 1.74 V on the whole deck.
     - For about 4 ns of start-up the emitters swing from 0.27 to 2.34 V, before the amplitude loop pulls the swing down (scratch osc_tran deck with the sampler, typical). Settled, the peak is 1.26 V.
     - Open. The amplitude loop must start from a low tail current.
   * - With the 0.6 nH coil the range was 11.241 to 13.079 GHz at slow 125 C and 12.201 to 14.279 GHz at fast -40 C (scratch, continuous transients).
     - The about 9% corner spread of the tank was centred low, with 29 MHz of margin at the top at slow and 349 MHz at the bottom at fast.
     - The coil is 0.585 nH, which raises every band by about 1.3%. Scratch runs then gave 13.236 GHz at the top at slow 125 C and 12.329 GHz at the bottom at fast -40 C.
   * - The mid bank cannot hold the drift budget.
     - A half needs 236 MHz (drift 110 MHz, half a band step 85 MHz, one count 12.5 MHz and 28 MHz of vtune margin), and 32 units of the largest allowed 6 MHz hold only 192 MHz.
     - Open. It needs 128 units with a smaller off capacitance, through the osc subcircuit, the logic and the model.
   * - The fitted settling deck of the loop bench took 35 s of one thread a reference cycle.
     - Half the cost was the preset DAC's switch tree, evaluated every step though static after handoff, and about 13% the idle divider sitting at a balanced point.
     - The fitted deck keeps the DAC's ladder, bit inverters, enable and the switch path of its code, and the idle divider keeps its resistors and tails on its latched outputs. In a scratch run with the same parameters the first three sample errors agreed within 1.2 fs and vtune within 2 uV. About 12.7 s a cycle in a sign-off run at typical.
   * - The ten transistor cycles saw the swing drift 57%.
     - The kicked oscillator starts near 2.1 V differential and takes over 10 ns to come down.
     - A segment with the reference held back and vtune held by the preset DAC runs until two windows agree within 0.5%, and the reference is then placed from a fit of the crossings. The swing drifted 1.61% over the ten cycles at typical.
   * - The loop bench read correction -1 at typical while both runs closed in.
     - The lock point sat near -43 ps, past the half-period wrap of the error, so one run's error read as +33.5 ps.
     - The verdicts compare errors across the wrap.
   * - In the CI run of commit ea128a8 every osc_bands run stopped on its first chain (typical -40 C coarse 2: 0.9135 then 0.8871 V, 2.9% between the windows), and the slow model bench stopped on band 15 (0.4882 then 0.4743 V a side).
     - The new amplitude loop settles its last percent over 13 to 15 ns, through the emitter common mode and the centre tap, and the chain schedule of osc_bands was sized on the previous core (15 ns first, 4.6 ns after each step).
     - Open. The common-mode tail of the amplitude loop is the cause to remove, before the schedules are sized again.
   * - In the same run the fast loop bench's settling run stopped on "timestep too small" at its operating point.
     - Not yet diagnosed.
     - Open, listed as loop_fast_timestep.
   * - With the regenerated typical parameters the logic bench case "mid reach, high code" ended at mid 55 against its check of 56 or above, while the loop locked and settled on target.
     - MID keeps a bit only when its count is above the target. At code 56 the oscillator read exactly 512 in the 25 MHz window of bit 3, so the bit was dropped, and FINE's preset took up the 15 MHz left at mid 55. The loop locked at vtune 0.511 V, 0.089 V below centre and inside the inner window, so tracking rightly did not step. The logic landed as designed and the case assumed a landing within 4 units.
     - Each reach target now needs the end code of the bank at 0.6 V, and the check allows the units that vtune covers from 0.6 V to the inner threshold, from the same parameter file (55.60 and 8.40 at typical). The case locks at mid 61 and mid 1 (signoff sim of logic).
   * - The model bench's band_0 run at typical failed its 2% check after 200 periods of settling (0.4343 then 0.4082 V a side).
     - Coarse 0 settles last, within 1% only from about 19 ns.
     - Every oscillator run of the model bench settles 256 periods in one transient, and later points are stepped in by PWL and counted after 24 periods.
   * - The frequency of the model bench's oscillator runs moved 2 to 4 MHz between 16-cycle blocks.
     - The sampler loads the tank differently in track and hold.
     - Each count spans exactly one reference period (32 oscillator periods).
   * - The model bench's parallel runs refilled their slots only in launch order, and the preset runs waited about 5 minutes behind the band runs.
     - ``sh -c "exec ngspice ..."`` closed the pipe at once, and the blocking close then waited for that run to end.
     - The shell stays between the pipe and ngspice. The test run-slots fails with the old form.
   * - The model's AC loop used trim 3 at typical while the logic set trim 4.
     - The AC loop took its trim from the formula, while FINE measures Kvco over 20 preset DAC codes with a 9.5 mV step.
     - The AC loop uses the trim that the logic set at the end of the cold start.
   * - The model bench's ramp start check failed at fast (mid code 19 against a limit of 8).
     - The dead band came from half the window, but the window ladder follows vdd (0.4725 to 0.7875 V at fast).
     - The dead band is measured from 0.6 V to the inner threshold on the side that the ramp drives vtune.
   * - At slow 125 C the amplitude loop took about 20 ns to bring vc from its clamp (0.63 V) to its working point near 1.31 V, and the swing was still falling at 20 ns.
     - The error pair was degenerated by 10 kohm a side and gave only about 10 uA at the 0.15 to 0.2 V error of start-up.
     - The pair is three times wider with 3 kohm of degeneration, C17 sits behind 10 kohm (a zero near 160 MHz that lets vc jump), and the tail reference is cut to 480 uA. osc_tran at slow 125 C settles to 1% at 14.3 ns (run osc-tran-slow, schematic).
   * - A current-source tail on the error pair raised the oscillator tails to 15 mA at slow 125 C.
     - The hv nmos pair needs about 1.0 V of Vgs at ss and 125 C, so an npn tail from vb_tail saturated and its base current loaded vb_tail.
     - The pair keeps its resistor tail (12 kohm for 40 uA).
   * - Larger level-shift resistors on pk and pkr left vc stuck at 0.83 V.
     - They halved the follower gain and pushed M3 into triode under its mirror.
     - Reverted.
   * - With C17 at 0.05 pF the amplitude loop rang at slow, the swing falling to 0.30 V a side at 9 ns (scratch osc_tran, schematic).
     - The detector hold, the tail reference and the mirror add about 1 ns of delay, which limits the crossover.
     - C17 stays at 0.1 pF, now with the 10 kohm zero.
   * - The first form of osc_tran's settle_ns ran for over 7 minutes after the transient.
     - Its loops ran in the transient plot, which holds every node vector.
     - The loops run in a new plot that holds only their own vectors.
   * - At fast the loop bench's fitted settling deck found no operating point ("Transient op failed, timestep too small" at xbias.xqa).
     - The fitted deck's stand-in for the powered-down helper left out its standby bias on vb_tail (the rppd divider through the pd switch and the standby tails on vbh). Without that load neither gmin nor source stepping recovered from the bias cell's first Newton step, which goes to NaN in the HBT self-heating.
     - The stand-in keeps the helper's standby bias. The settling runs at fast and typical pass their operating point. The NaN at the bias cell's first Newton step is the cell's own and stays open.
   * - In runs loop-fast2 (190 cycles) and loop-typ (60 cycles) of ``signoff sim`` on the schematic of commit 5eade83, which were stopped before their verdicts, the settling files read with lockcheck::settling showed the fast pair not locked with its minus run a cycle slipped at cycle 131, and the typical pair about 12.8 ps below the fit's lock point. These are readings of the run files, not figures that the bench printed.
     - The fit runs that give the lock point, Kd and the run length see an unsettled swing (39% drift between windows at typical, 4.7% at fast, on the core of commit 5eade83), and their Kd at trim 4 is about half of sampler_pump's.
     - Open. The fit runs need a settled-swing prefix like the transistor runs.
   * - The model bench stopped at slow because its band 15 run at 125 C had not settled after 256 cycles.
     - In run model-slow (schematic) band 15 at 125 C met the settling test only from cycle 480, its frequency still drifting 1.5 to 1.9 MHz a block between cycles 384 and 480, and the schedule was fixed at 256 cycles.
     - Each oscillator run is an interactive session read after every 32-cycle block, and its first point counts once three blocks agree within 0.5% of swing and 0.5 MHz (2 MHz at the table ends), with a limit of 640 cycles.
   * - The swing of half a 32-cycle block varied 0.7% from block to block at a settled typical point (band_0, scratch, schematic).
     - The sampler's track and hold move the swing within a reference period.
     - The settling test compares whole blocks.
   * - The model bench's Kvco read 228.5 MHz/V at typical in its earlier form, against 201.85 MHz/V from settled points in run model-typ2 (schematic).
     - The landing points were single blocks taken while the run was still settling from cold.
     - Each later landing point waits 8 cycles after its step and counts once two blocks agree.
   * - osc_bands with a snapshot saved under ``.option klu`` crashed ngspice 45 on ``snload`` (exit 139).
     - ngspice cannot load a snapshot saved with the KLU or rshunt options.
     - The circuit files of the root and chain runs carry no ``.option`` line. The default solver finds the operating point at all six corner and temperature ends.
   * - The chains of osc_bands ran to the root run's stop time and step, whatever their own files said.
     - A snapshot keeps the time step and stop time of the run that saved it.
     - The root carries the longest chain's stop time, each chain stops itself, and a time-step retry reruns the root at the finer step.
   * - 8 of the 32 points of osc_bands at typical -40 C (run bands-typ, schematic, cells of commit 5eade83) failed their 2% check, each after a coarse bit turned off with one reference period of hold (2.1 to 15.4%).
     - A bit turning off disturbs the swing in proportion to its weight, and a bit turning on creeps in frequency through its 20 kohm switch bias.
     - Holds of 1 + b periods after bit b turns off and 2 + b after it turns on, with the coarse codes in reverse Gray order so that every step flips one bit.
   * - In the CI run of commit 1a7a905 the first correction had the wrong sign at slow and fast, and the gap between the +e and -e runs closed at 0.235 (slow) and 0.093 (fast) of the rate that the fit runs predict.
     - Not yet found. The fit runs see a swing that moves 5 to 24% between their windows, and on the earlier core their Kd was about half of sampler_pump's.
     - Open, listed under lock_correction and loop_fit_settling.
   * - Every osc_bands run in the same CI run stopped at its 15-minute limit.
     - A run with honest holds needs about 95 CPU-minutes.
     - Open, listed as osc_bands_cpu.
   * - At fast -40 C the swing undershoots to about half after the start-up overshoot (osc_tran, schematic, run osc-tran-fast).
     - The replica detector's output sits near 0.1 V there, so the detector goes dead below the target.
     - Open, listed under amp_settling.
   * - At slow 125 C the swing drifts about 2% from 10 to 18 ns (run osc-tran-slow).
     - The centre tap falls from about 1.9 V to 1.54 V during the overshoot and recovers at 10 to 15 mV/ns (scratch runs).
     - Open, listed under amp_settling_slow. A smaller centre-tap capacitor is the first change to try.
   * - At 125 C the cold root run of osc_bands stops with 'timestep too small' at 50 steps a cycle (typical at 0.93 ns in xosc.xcore.xq7, fast at 0.52 to 0.64 ns in xbias or xdivider).
     - The swing reaches about 2.2 V differential within 0.3 ns while the loop integrator is still at its clamp. Correcting the kick's common mode and raising itl4 did not help.
     - The root run is retried at 100 steps a cycle, at about twice the CPU. Open as osc_bands_125c, since the real fix is a softer start of the amplitude loop.

Oscillator start-up and start-up gain
-------------------------------------

**The start-up gain read high by its definition.** osc_startup printed 1 - Re(Ytotal)/Re(Ycoil), which is (Gneg - Gother)/Gcoil and exceeds the usual Gneg/(Gcoil + Gother) whenever both exceed 1. The bench now passes every block's nodes on the tank nets through 0 V sources and takes each block's conductance across the coil ends from the power that it draws. On the final cells the usual figure is 1.56 at slow, 125 C (coarse bank 0.66 of the coil's loss), 1.59 at slow, -40 C, 1.81 and 1.86 at typical and 1.96 and 2.06 at fast, so the earlier passes at slow and typical were false. More tail current did not help (M2 at 3 times M1: 1.62), because the follower transconductance already exceeds the reactance of C1 and C2 in series and Gneg has reached its plateau, and C1 at 18 or 28 um read 1.44 and 1.58. Moving fixed capacitance from C3 to C2 (C3 and C4 at 15 um, C5 at 6.2 um) read 2.22 to 3.13 over the six ends, but in the power-up transient the loop could not reach its target at slow, 125 C (26.95 mW with the tails at full current) and the core oscillated in common mode at fast, -40 C (emitters 0.84 to 2.43 V, 0.27 V differential). The core keeps its earlier C2 and C3, and the row is unmet.

**The bias cell did not start from a supply ramp.** With every node starting from zero and vcc rising in 1 ns, the PTAT core stayed in its zero-current state for the whole of a 200 ns run at slow, 125 C and at fast, -40 C (scratch runs of the bias cell with its tail loads). The 1 Mohm leak on pg could not lift it, because the PTAT mirror sat at its threshold with about 2 uA. A 1 um nmos (MSU) now pulls pg down while st is high, st is pulled up by 50 kohm, and MSD turns st off once ncas carries the core current. A 4 um start-up device started the core 1 ns earlier but overshot the PTAT current by 16% at fast, -40 C, and the 1 um one still overshoots it by about 15% there. Even once started, vb_tail took about 100 ns to rise because the replica loop's 10.8 pF slewed on 200 uA, and v_amp about 60 ns because its 1.35 pF charged from 20 uA. The replica loop capacitor is now 0.6 pF, the vb_tail capacitor 0.15 pF with a 160 uA follower pull-down, and the v_amp capacitor 0.1 pF. vb_tail and v_amp then come up 5 to 11 ns after the supply, and the PTAT current settles over about 30 ns after an overshoot at fast, which the swing follows.

**The first time point of a power-up run was singular.** With the supplies at zero the sampler's hold node behind an open switch has no DC path, and ngspice stopped on a singular matrix at ``xsampler.hp``, with the operating point and with uic alike. An ``.ic`` on the hold nodes did not help. osc_tran runs with ``rshunt=1e12``, which ngspice accepts, and saves no snapshot, since a snapshot saved with rshunt cannot be loaded.

**Tails on before the centre tap held the emitters at ground.** In a run where only the core's supply ramped, with the bias cell already up, the tails drew their current within 1.5 ns while the centre-tap filter (5 and 20 kohm with 0.5 pF, and the tank capacitance behind it) was still charging. The tails saturated, the emitters sat at 17 mV for several nanoseconds, the detector saw no swing and the loop pulled vc to its clamp, so that when the bases came up the core ran at full current with 0.69 V a side and no regulation (43.8 mW). A hold now keeps the trim fully on until the tail reference flows: M10, a tenth of M1, raises hg through 100 kohm once the reference flows, and until then M11 holds vc one Vbe below vcc. The tail reference itself arrives 4 to 11 ns after the supply, by which time the centre tap is up.

**A hold at the replica's full-trim level let go too early.** A hold whose level came from a replica of M5 fed by a fifth of the tail reference had no level before the reference flowed, and it released with the reference. vc sat at its clamp, and in scratch runs of the core with the larger C2 the swing overshot by 26% at slow, 125 C and reached 0.75 V a side at fast, -40 C. The hold level is one Vbe below vcc, present from the ramp.

**A degenerated trim could not take the whole reference.** With 1.6 kohm under M5 the trim gain varied less over the corners, but M5 can take at most about tb/R16, 0.6 mA, and at fast, -40 C the tail reference reached 1.4 mA while vb_tail overshot after power-up. The tails ran at full current with vc at the top of its range. R16 is back at 0.55 kohm.

**A supply resistor above the error amplifier starved it at slow.** Feeding the M8 and M9 mirror from vcc through 12.5 kohm, so that vc could not rise far above full trim, left M3 in triode at slow, 125 C. The loop lost its gain and vc fell to its clamp while the error showed too much swing. The mirror is back on vcc.

**The start from power-up still overshoots.** With the hold, the swing rises from zero, but the loop is still slewing when it crosses its target: 16% at slow, 125 C, 14% at fast, -40 C and 8% at typical, while slow, -40 C rises without overshoot. A pair with twice the current (R13 halved) read 17% at slow, 125 C and 11% at fast, -40 C (runs osc-tran8-slow125 and osc-tran8-fast-40), so it is not kept.

**The bias cell's faster follower lowered vb_tail at slow, 125 C.** With the 5 kohm follower pull-down that the smaller vb_tail capacitor needs, vb_tail in the oscillator deck at slow, 125 C is 0.840 V against 0.862 V before, and the start-up gain there fell from 1.587 to 1.560. A 16 kohm pull-down found a wrong operating point in a scratch run of the bias cell (x at 0.30 V) and was not kept.

**ngspice allows 99 calls of par() in a deck.** The stress peaks of every device written as .meas lines stopped ngspice with 'More than 99 function calls to par()'. They are taken in the control section with vecmax, and node names with brackets are quoted there, because an unquoted bracket reads as an index.

Oscillator power-up settling, second pass
-----------------------------------------

**A hold at the trim's full-trim point did not shorten the settling.** The power-up hold of vc (M11 on vh, one Vbe below vcc) was replaced by a level taken from the trim device itself: M13, one 10 um finger of M5, with four of R16 in series under it, fed from vcc through R33 (rhigh, 1 um by 4 um) and a 4 um pmos, and M11 widened to 10 um because vh sits only about 1.2 V above hg. During the hold vh sat at 1.24 to 1.29 V at typical and at fast, -40 C, just above the vc at which the tails came on (1.27 and 1.29 V). Two versions were run through osc_tran (schematic, run folders ``build/signoff/osc2-tran1-*`` and ``osc2-tran2-*``).

.. list-table:: osc_tran from power-up with the replica hold
   :header-rows: 1

   * - Version and end
     - settle_ns
     - settle_fine_ns
     - overshoot_pct
     - settle_final_v
     - osc_power_mw
   * - present cells, typical 27 C
     - 38.0
     - 42.4
     - 8.2
     - 0.440
     - 18.1
   * - feed off after the hold, slow 125 C
     - 34.4
     - 39.6
     - 11.5
     - 0.446
     - 20.7
   * - feed off after the hold, fast 125 C
     - 39.8
     - 43.0
     - 42.6
     - 0.495
     - 21.4
   * - feed always on, typical 27 C
     - 38.1
     - 42.2
     - 2.0
     - 0.441
     - 18.6
   * - feed always on, slow 125 C
     - 32.8
     - 33.3
     - 21.0
     - 0.433
     - 20.5
   * - feed always on, slow -40 C
     - 33.6
     - 35.2
     - 0.2
     - 0.452
     - 18.5
   * - feed always on, fast -40 C
     - 39.6
     - 42.8
     - 5.0
     - 0.430
     - 17.1
   * - feed always on, fast 125 C
     - 29.1
     - 33.0
     - 58.2
     - 0.432
     - 20.0

On the present cells the same figures are 38.3, 38.8 and 16.2% at slow, 125 C, 37.1, 38.7 and 0.1% at slow, -40 C, 39.6, 42.7 and 13.6% at fast, -40 C and 30.7, 33.8 and 54.7% at fast, 125 C (osc_tran runs ``osc-tran9-*``).

With the feed switched off once the hold let go, vh fell to about 0.5 V through M13 while vc stayed near 1.2 V. The drain junction of M11 on the vc side was then forward biased into its well on vh and pulled vc down, which moved the settled swing at fast, 125 C to 0.517 V a side (swing_before_v) and cut the loop gain there to 5. The feed must stay on so that vh stays above vc in operation, which costs about 0.5 mW.

With the feed always on the overshoot fell at typical (8.2 to 2.0%) and at fast, -40 C (13.6 to 5.0%) but rose at slow, 125 C (16.2 to 21.0%) and at fast, 125 C (54.7 to 58.2%), and the forward base-collector peak at typical rose from 0.27 to 0.43 V. settle_fine_ns moved by less than 0.2 ns at typical and at fast, -40 C. The cells were not kept.

**The settling time is set by a slow drift after the swing has risen, not by the walk of vc.** A scratch run of the osc_tran deck on the present cells at typical, cut at 47.5 ns and dumping the envelope, gives the same settle_ns, settle_fine_ns and overshoot as the bench (38.0 ns, 42.4 ns, 8.2%). The swing first reaches its target at about 22 ns. From 24 to 46 ns v_amp falls from 0.928 to 0.883 V and vb_tail wanders between 0.912 and 0.953 V, and the windowed swing wanders by about 1% with them, so the 0.5% point comes at 42 ns. A start nearer the full-trim point moves only the first rise, which explains why the replica hold left settle_fine_ns unchanged at typical and at fast, -40 C. The source of the 20 ns drift in the bias cell (PTAT core settling or the self-heating of its npn13G2 devices) was not isolated.

**At 125 C the swing overshoots because vc walks past the threshold while the swing builds.** Scratch runs of the osc_tran deck on the present cells, cut at 35 ns, show vc walking down at 60 to 95 mV/ns from the hold. At fast, 125 C the swing appears at 20 ns with vc at 1.09 V, 0.13 V below its settled 1.22 V, and its first cycles reach 0.76 V a side. At slow, 125 C it appears at 29 ns with vc at 1.06 V against a settled 1.16 V, and reaches 0.57 V. The envelope takes 1 to 2 ns to build at these ends, and the integrator keeps walking through that time. v_amp also dips by about 7% a few nanoseconds before the swing appears (0.81 to 0.75 V at fast, 125 C, 0.83 to 0.77 V at slow, 125 C), whose cause was not traced. A start closer to the threshold does not change this, which is why the replica hold made the hot ends worse. The walk has to slow down near the threshold before the overshoot can fall.

**A larger proportional step in the integrator did not stop the first overshoot.** With R31 at 20 kohm instead of 10 kohm (scratch runs of the osc_tran deck on the present cells otherwise, cut at 35 ns), the first cycles still reached 0.78 V a side at fast, 125 C (0.76 V with 10 kohm) and 0.58 V at slow, 125 C (0.57 V), and at fast, 125 C the swing then rang between 0.32 and 0.53 V for 4 ns. R31 stays at 10 kohm.

Oscillator band bench
---------------------

The osc_bands bench was rebuilt around one settled snapshot a run. A root run starts from power-up, settles the oscillator for 12 reference periods, measures its own point and saves a snapshot, and two chains of points continue from it. A check run measures the root's point again at 200 steps a cycle (from power-up at first, now from the root's snapshot, as the section on the osc_bands check run and cost below describes). Two ngspice runs go at once. The runs below on the core of commit 17c0a10 started from the operating point with a 20 mV kick between the bases and settled for 10 periods.

**Pruned reference buffer moved the frequency.** The first pruned reference buffer left out every device that drives no net used by the sampler, the gate loads on ``refb`` of the delay line, strobe and logic-clock branches included. The root point then read +6.5e-5 (0.8 MHz at 12.66 GHz) off the cells as drawn at typical, -40 C, because ``refb`` switched faster and the sampler opened earlier. The prune now keeps the first MOS of every branch that it leaves out as the load on its gate, and the root point reads -6.2e-6 off during start-up and +5.2e-6 off over the settled windows.

**The 125 C start still stops on its time step.** With the start from the operating point, the root run at typical, 125 C stops with 'timestep too small' at 0.595 ns in ``xosc.xcore.xq2`` at 50 steps a cycle, while the swing overshoots. The check run of the same circuit at 200 steps a cycle passes. The bench therefore runs the root and its chains again at 100 steps a cycle when the root stops on its time step, which about doubles the cost of the chains at 125 C.

**Stress from the start-up overshoot and from the lower band ends.** At typical, -40 C the root run reads 2.11 V collector-emitter on the core's tail transistors (``ep`` to ``xosc.xcore.tep[0]``), 0.78 V forward base-collector on the followers (``xosc.bp`` to ``vcc``) and 1.58 V on the coarse bank's bit 2 switch, all during start-up. The chains alone, which start from the settled snapshot, still read 1.98 V, 0.55 V and 1.43 V (``vtune`` to the varactor gate ``xosc.xvar.gn0``) on the lower band ends, at mid 64 and ``vtune`` 0.3 V, so the soft start alone will not meet osc_bc_forward and osc_lv_stress.

**One mismatch sample can not be asked of the sign-off command.** ``signoff sim --samples 1`` is refused (0, or 2 or more), and a plain ``signoff sim`` of osc_bands also runs the five mismatch samples of osc_band_overlap_mismatch, each with its own runs. Single corners were run with ``--samples 0``.

**Holds after a coarse bit turned off were too short at 125 C.** On the core of commit 17c0a10 the amplitude loop rings for several reference periods after a coarse step, and longest in the top bands (coarse 0 to 3). With one period of hold after a bit turned off (two after bit 1), coarse 1 moved its swing 3.7% and 3.0% between the windows at typical, 125 C (``build/signoff/bands-typ-hot``). With two periods plus one for each bit of weight coarse 0 moved 2.8% and 2.2% (``bands-typ-hot2``), and with three periods plus one for each bit every point settled at typical, 125 C (``bands-typ-hot3``). At fast, 125 C coarse 0 still moved 3.4%, 3.0% and 2.2% with three periods (``bands-fast-hot``).

**Power-up needs a DC path on the sampler's hold nodes.** With the supplies ramping from 0, the hold nodes behind the sampler's open switches have no DC path at the first time point. The soft-start core's own bench uses ``rshunt=1e12``, which makes a snapshot that ngspice 45 can not load. The bench puts a 1 Tohm resistor from each hold node to ground instead, and its snapshots load.

**The soft-start core needs longer settling and longer holds.** On the core and bias cell of commit ceaa419 (whose raised fixed C2 was later dropped) the swing appeared about 22 ns after the supply ramp at slow, 125 C, and the root point still grew 2.8% between its windows after 12 reference periods (a run stopped early in ``build/signoff/bands-nc-slow-hot``), so the root now settles for 20 periods. After coarse steps the swing moved up to 2.4% (fast, 125 C, coarse 7, three periods after bit 1 turned on) and 2.7% (slow, 125 C, coarse 5, three periods after bit 0 turned on) between the windows, and the frequency of points that passed the 2% check moved up to 38 MHz between the windows at fast, 125 C. The holds are now four periods and one more for each bit of weight, which has not been run at a corner. The amplitude loop's settling after a coarse step, not the bench, sets this cost.

**The soft-start core's swing and frequency still move after 50 ns.** In one mismatch sample at typical (seed 1, ``build/signoff/bands-nc-mm1``) the root point's frequency moved 37.7 MHz between its windows after 20 reference periods of settling, and the check run at 200 steps a cycle read 34.0 MHz, so the two corrected figures came about 2 MHz apart where the correction itself is good to about 0.2 MHz. With holds of four periods and one more for each bit of weight, coarse 4, 6, 1 and 0 (upper ends) still grew their swing 2.0% to 3.9% between the windows.

Model bench: series oscillator runs and a late landing chain
------------------------------------------------------------

The model bench took 38 to 43 minutes a corner in CI (commit 1a7a905). Its oscillator runs each started from their own power-up, and the landing run waited for both table ends before it settled from the ends' state and then counted its four points one after another in one session. The critical path was band_0, then the landing chain, then the 156 us temperature ramps of the model.

The bench now settles one root run a corner from power-up at the landing code of the corner's committed parameter file, saves a snapshot, and starts the table ends and the three landing points from it in parallel (``snload`` with each run's own code sources, which step one period after the snapshot). At typical with two runs at once (run model-typ, schematic) the block measurements took 6.2 minutes and the whole bench 12.0 minutes, against 23 minutes for run model-typ2 of the earlier bench with the same two slots.

Counting the vtune points from one snapshot moved Kvco at typical from 202.8 to 216.1 MHz/V. The earlier chain counted 0.55 V and 0.65 V back to back after the mid point, so a drift of the slow nodes between them entered the slope. A longer scratch chain from the same snapshot read 214 to 223 MHz/V block by block over six reference periods, so the new figure stands, and the pump trim that the logic sets at typical moved from 4 to 5.

Trap error in the tuning table
------------------------------

Every frequency that the model took from the transistor oscillator was counted at 50 steps a cycle and read about 17 MHz low, which moved the band table, the landing choice and the ramps' band plan by that much. The bench now raises every counted frequency by the exact trap inverse f = tan(pi f h) / (pi h) and prints the correction (16.66 MHz at the typical landing point in run model-dev1). Slopes are taken between corrected figures.

Oscillator counts of one reference period
-----------------------------------------

With the root run at coarse 8 at typical (run model-fallback, a scratch run with the typical parameter file's landing code set to 8 and not committed), the root run never met its settling test. Its frequency alternated between 12492.8 and 12492.25 MHz from one reference period to the next from period 160 to 448 while the swing held within 0.5%, so no three counts of one reference period agreed within 0.5 MHz and the run would have stopped at its limit of 640 periods. Each count now spans two reference periods and the counts slide on by one. Run model-fallback2 then settled the same root run from period 192.

Landing run from the root snapshot across three coarse bits
-----------------------------------------------------------

Where the loop lands off the root code, the first form of the bench stepped a landing run from the root snapshot. In run model-fallback2 (root at coarse 8, landing at coarse 5, typical) that run still crept by about 0.5 MHz a reference period 488 periods after its step (12863.8, 12864.5 and 12864.9 MHz in its last three counts) and failed its 0.5 MHz test, in line with the slow coarse-step settling of the bank's switch bias. The landing run now settles from power-up, as the root run does, and takes a slot ahead of the root code's waiting runs. Run model-fallback3 measured the landing code that way, with 10.1 minutes of block measurements at two runs at once against 5.4 minutes when the loop lands on the root code. The table ends from the root snapshot use a 2 MHz test and agreed with the earlier power-up runs within 2.5 MHz at typical once the trap correction is taken off.

Slow loop bandwidth over its limit
----------------------------------

With Kvco counted from one snapshot, the slow corner of run model-slow reads 219.5 MHz/V at coarse 2 and a bandwidth of 8.072 MHz, over the specification's 8 MHz. The earlier bench read 212.6 MHz/V at coarse 1 from points counted one after another in one drifting run and 7.773 MHz. The logic's FINE sets trim 6 at slow, where the design's code is 4. The design review traces that to the preset path, which settles in 4.2 us against FINE's dwell of 0.96 us a level, so FINE reads Kvco low. The preset path was then rebuilt (see the preset path settling below). With it, run preset-model-slow settles the preset in 1.26 us, FINE sets trim 4, and the slow bandwidth is 6.26 MHz.

Model bench on the soft-started core
------------------------------------

Run model-softstart2 ran the model bench at typical with osc_core and bias taken from the soft-start commit ceaa419, whose raised fixed C2 was later dropped, and today's start, a small differential ``.ic`` on the bases. Its root run at coarse 6 (the landing code of the typical parameter file) settled its swing at 0.482 V a side by period 200, but its frequency, about 12.26 GHz where the earlier cells gave 12.764 GHz, moved from one reference period to the next by up to 47 MHz (12234, 12282, 12236, 12265, 12265, 12234 MHz), repeating about every three reference periods, which fits the sampler's pull at 30.65 times the reference. No two counts agreed within 0.5 MHz, and the run failed at its limit of 640 periods after 5.1 minutes. The table ends, far from 32 times the reference, would meet the same pull with either form of the bench. The power-up sequence of that commit needs rshunt, with which a snapshot cannot be loaded, so it was not tried in the bench.

Loop bench from one settled snapshot
------------------------------------

The loop bench now settles the whole transistor deck once a corner and runs every transistor run of
its fit and its verdict from that state. The failures below were met while building it, at the
typical corner, in runs ``loop-typ`` and ``loop-typ2`` of ``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The fit runs gave the lock point and Kd from samples 0 to 2, the first at about 2.5 ns, while
       the swing was 1.8 to 2.2 times its settled value. A lock point error of 16.6 ps at slow and
       18.4 ps at fast gave exactly the settling loop gains of 0.235 and 0.093 of the fit.
     - The fit decks started cold and stopped 3.5 reference periods after the first edge.
     - A prefix from power-up runs until the peak swing holds within 0.5% from one reference period to
       the next, and saves a snapshot. Two phase walks of ten samples start from it with the preset
       released, one with a reference period 2.24 ps shorter than 32 free-running cycles and one
       2.24 ps longer, so that each walks 0.18 rad a sample. The first sample of each walk is dropped,
       and the lock point and Kd come from a sine fit to the samples within 0.5 rad of the lock point,
       which must number at least eight and reach 0.35 rad on both sides.
   * - The lock point lies near -28 ps at typical (coarse walk), beyond any walk of a few tenths of a
       radian about the trk edge.
     - Switch turn-off and track lag in the sampler and the reference buffer.
     - A coarse walk once round the cycle (17 samples, the first dropped) on the fitted deck, with
       vtune held and the fitted oscillator at exactly 32 times the reference, runs beside the prefix
       and places the two walks of the whole deck.
   * - The transistor runs started 5.67, 11.46 and 3.37 MHz from the lock frequency (typical, slow,
       fast), since their preset came from the fit's frequency and Kvco.
     - The fit's frequency was read from the start-up transient.
     - The prefix counts the free-running frequency over its last two reference periods with the
       preset held, and the code that the count asks for is taken as FINE takes it. Where it differs
       from the code that ran, a second prefix runs at the new code. At typical the first prefix (code
       31, from the count runs) ran -4.42 MHz off and the second (code 33) -0.107 MHz.
   * - The second prefix first landed one code past the lock point (+2.07 MHz at code 34).
     - vtune settles 5 to 6 mV above the DAC's own level while the preset holds against the pump, and
       the code was taken from the DAC's absolute level.
     - The new code is taken in DAC steps from the code that ran.
   * - At slow (run ``loop-slow``) the fit stopped with the walks reaching -0.47 rad to +0.33 rad about
       the lock point, short of 0.35 rad, though the walks ran from -15.2 ps to +8.3 ps about a
       charge zero near -4.8 ps.
     - The pump charge clips at about +7.7 fC and -5.0 fC only 0.3 rad from its zero, so a sine fitted
       to the samples within 0.5 rad put the lock point about 2 ps from the zero of the charge, and
       the window about it fell short on one side. The coarse walk's sine fit at typical was 1.3 ps
       off in the same way.
     - The lock point is the rising zero between neighbouring samples (coarse and fine walks alike),
       and Kd the slope of a straight line through the samples within 0.35 rad of it. Read from the
       run files of ``loop-slow`` and ``loop-typ2``, the walks then give -4.890 ps and 5.014 uA/rad at
       slow (11 samples, -0.471 to +0.496 rad) and -26.690 ps and 4.770 uA/rad at typical, against
       -26.596 ps and 4.980 uA/rad that the sine fit printed at typical.
   * - The coarse walk's last sample stopped the bench with no whole charge window after it.
     - The deck ends a fifth of a period after the last sample, short of the 32-cycle window.
     - A sample without a whole window ends the list, and each walk checks that it has all of its
       samples.

The settling runs slip a cycle before they lock. At typical both fitted runs, started 2.87 MHz fast
(the first preset code at least 2 MHz from the lock point) at +5.5 ps and -5.5 ps from the lock point
of -26.6 ps, were carried past the half-period wrap by the frequency step within 30 to 40 reference
cycles, and came back to the lock point from the other side about 130 cycles later. The loop needs
about 12.7 mV on the 52.5 pF of the filter to take up 2.87 MHz, about 0.67 pC, and the clipped pump
gives at most 8 fC a sample, so the phase error must run far past the detector's linear range while
the filter charges. The gap between the two runs therefore does not follow the linear model of the
fit, and the loop gain that the gaps show (settle_gain_factor) is not a measure of the fit's Kd Kvco
on such a run.

The sampler's lv stress on the whole deck now includes the prefix from power-up. In run ``loop-typ2``
its peak of 1.662 V lies 2.1 ns after power-up, between the source and drain nets of the sampling
switch (``sn`` and ``dn``), during the start-up overshoot of the oscillator that the kick starts.
From the snapshot on, every fit and transistor run peaks at 1.257 to 1.263 V, on the switch driver's
gate node. These per-run peaks were read from the run files with lockcheck::peak_terminal_v, and the
bench prints only their maximum.

The detector clips. The coarse walk at typical read the pump charge saturating at about +8.0 fC and
-5.3 fC a sample beyond about 0.4 rad from the lock point, so a start error of 5.5 ps sits at the edge
of its linear range.

The count row catches cycle slips within lock. A free-running oscillator a few MHz off counts 320
over ten reference periods of a run started in lock (test correction-free-oscillator-mhz), and it is
the settling verdict that catches it (test settling-free-oscillator-mhz). A slip within lock fails the
count in either run (tests count-slip and settling-slip).

Results at typical
^^^^^^^^^^^^^^^^^^

Run ``loop-typ2`` of ``signoff sim signoff/ilmsubsampler.toml loop --corner typical`` on the schematic,
two runs at a time (LOOP_JOBS=2), with the bench of commit a8c4a02 (the coarse lock point then came
from a sine fit once round the cycle).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - locked
     - 1
   * - count_error
     - 0
   * - correction_sign
     - 1 (gap 11.002 ps to 6.529 ps over ten cycles)
   * - settle_cycles (needed)
     - 210 (120)
   * - settle_gain_factor
     - 0.338 (rms 1.708 ps), outside 0.8 to 1.25 because both runs slipped a cycle
   * - whole_deck_offset_mhz
     - -0.419
   * - transistor_start_offset_mhz
     - -0.107
   * - lock_point_estimate_ps (settling runs' lock point)
     - -26.596 (-25.635)
   * - kd_trim4_ua_per_rad, kvco_mhz_per_v, kd_kvco_ratio
     - 4.980, 226.40, 1.007
   * - peak_lv_v
     - 1.662
   * - power_mw
     - 46.44

.. list-table:: Time of one corner (seconds, one thread a run)
   :header-rows: 1

   * - Stage
     - Runs
     - CPU
     - Wall
   * - preset search
     - 4 search decks
     - 99
     - 50
   * - count runs
     - 2 oscillator decks to 17.5 ns
     - 195
     - 99
   * - prefix and coarse walk
     - 2 whole-deck prefixes to 17.5 ns, one fitted walk of 17 samples
     - 739
     - 640
   * - fit
     - 2 whole-deck walks of ten samples from the snapshot
     - 854
     - 452
   * - settling pair
     - 2 fitted runs of 210 reference cycles
     - 2,655
     - 1,779 (with the transistor pair queued behind it)
   * - transistor pair
     - 2 whole-deck runs of ten cycles from the snapshot
     - 899
     - about 500
   * - whole bench
     -
     - 5,441
     - 3,049

At slow, run ``loop-slow2`` on the bench of commit a445104 printed its search, count, prefix and fit
figures (first prefix at code 35 ran -1.425 MHz off, the second at code 36 +0.703 MHz; Kvco
226.59 MHz/V from the count runs and 224.89 MHz/V from the two prefixes; lock point -4.890 ps, Kd
5.014 uA/rad, Kd Kvco 1.014 of the plan, 119 settling cycles asked, settling start 3.264 MHz fast)
and was stopped during its settling runs, so it has no verdict. Its settling files, read after 119
cycles, showed both runs 15 to 18 ps below the lock point and coming back at about 0.15 ps a cycle,
the same large excursion as at typical. The fast corner was not run.

The fitted oscillator still runs at 25 steps a cycle. The check against the 50-step form that 12.5
steps would need has not been run.

Preset path settling
--------------------

The preset path was rebuilt with 16 um string units, a wider transmission-gate tree and a wider preset gate in the pump, so that ``vtune`` settles within the 0.96 us that FINE waits on a level at slow. The failures below were met on the schematic with ``signoff sim`` of the preset_dac bench and with scratch decks cut from its run folders.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With the string units and the header both scaled by four (header 192 um), the fast corner printed a largest step of 10.021 mV against the 10 mV limit (run ``preset-fast`` of the first sizing). The fit put the levels at 0.25036 and 0.75104 of ``vdd``, so the taps spanned more than half the supply with the header in series.
     - The 16 um units do not keep the ratio of the 4 um units to the header, and the header that set the fast step 0.04% under 10 mV no longer did.
     - Operating points of the fast deck with the header at 192, 96 and 64 um gave fitted steps of 10.014, 9.988 and 9.962 mV. The header is 64 um, and the fast corner prints 9.969 mV. The top level at slow fell from 0.8520 V to 0.8482 V.
   * - Settling at the full path reduction was well short of the aim. With the path at slow cut from about 10.8 kohm to about 1.7 kohm at code 30, the model bench's own definition (1 mV from a 0.3 V start at code 30) still took 1.29 us in a scratch transient at slow, against an aim of 0.6 us.
     - The loop filter's series resistor (3.46 kohm at slow) charges its 55 pF, so the step settles with a time constant of at least 190 ns whatever the path, and the path only sets how much of the step appears on ``vtune`` at once.
     - None in the preset cell. Reaching 0.6 us needs a path of about 0.3 kohm, about 2 mW in a passive string, or a buffer. The tree was widened by 1.5 more, which took the bench's full-scale settling at slow from 851 to 813 ns (820 ns with the final header).

Sign-off run of the soft-start core
-----------------------------------

Failures met in the CI run of commit 4fa2c2d (schematic, ``bash .ci/run`` on a clean clone), and in operating-point decks cut from its loop run folders and run with ngspice outside the sign-off command.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench stopped in its fit at typical and slow: the walks reached -5.76 to +4.32 ps and -5.95 to +4.25 ps about the coarse lock point, where 4.35 ps (0.35 rad) is asked on each side.
     - Only samples within 0.5 rad of the lock point count, and the walks step 0.18 rad a sample, more than the 0.15 rad between 0.35 and 0.5 rad. With the coarse lock point about 0.8 ps off, no sample of either walk fell in that band on the positive side.
     - Open (loop_walk_step): a step under 0.15 rad with two more samples a walk keeps the span and always puts a sample in the band.
   * - At fast the loop bench's prefix stopped before its first time point: the whole deck's operating point met a NaN in the HBT self-heating at its first Newton step, and gmin stepping, source stepping and the transient operating point all failed.
     - The resized preset DAC. The same operating-point deck converges with the earlier preset DAC and the new pump, and fails with the new DAC and the earlier pump. A .nodeset on the bias outputs, vtune and v_preset, noopiter, gmin of 1e-10, and the DAC disabled with vtune held by .ic did not help.
     - Open (loop_fast_op). The preset_dac bench and the model bench's preset runs solve at fast, so the trouble is the Newton path of the whole deck, not a missing solution.
   * - osc_bands at fast and 125 C ran coarse 0 to 3 at 1.0 to 1.5 V differential, and those points moved 2.2% to 7.9% between windows.
     - Not traced. The swing sits well above its target there, which points at the trim reaching the end of its range; osc_tran at fast and 125 C read a start-up overshoot of 55% and a negative loop-gain probe.
     - Open (amp_range_fast_hot).
   * - Mismatch samples 1 and 2 of osc_bands stopped at the bench's 60-minute limit, while samples 3 to 5 ended at 57 minutes.
     - A sample keeps every mid unit (about 3,450 CPU-seconds), and the first two ran beside the six corner runs with two ngspice runs each, 16 processes on 8 cores.
     - Open (osc_bands_cpu).

Amplitude loop limit cycle in the top bands
-------------------------------------------

The failures below were met on the cells of commit c0b0a4b at the fast corner. The scratch decks are copies of the osc_bands root deck of the CI run of commit 4fa2c2d (fast, 125 C, with the bias cell, the real ref_buffer, sampler and iq_divider loads and the reference from 50 ohm), set to coarse 0, mid code 0 and vtune 0.9 V and run by ``ngspice -p`` for 80 ns from the supply ramp at 100 steps a cycle, one thread each, with osc_core swapped for the variant named (folders in ``build/amp``). Each took 239 to 283 s of CPU (the coarse 8 deck, at 50 steps a cycle, 137 s).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At fast, 125 C osc_bands printed no figures. The top bands (coarse 0 to 3) read 1.0 to 1.5 V differential against about 0.87 V elsewhere, their swing moved 2.2% to 7.9% between windows, and the windows of coarse 0 differed by up to 85 MHz.
     - The amplitude loop ran a limit cycle, not out of trim. In the scratch deck (``c0f125``) the differential swing rose and fell between 0.17 and 1.58 V every 3.5 ns (about 290 MHz), with vc moving between 1.27 and 1.37 V, tb between 0.68 and 0.81 V and the emitter common mode between 1.28 and 1.59 V in step with it. At typical, 125 C the same deck settled at 0.92 V (``c0t125``), and at fast, 125 C coarse 8 settled at 0.88 V (``c8f125``). At coarse 0 the emitters carry the least capacitance, so the swing per unit of tail current is largest (the tails settle about 30% lower than at coarse 8), and at the fast corner the loop gain above the 160 MHz zero of R31 and C17 stayed above 1 where the detector hold, tb, the level shifters and the envelope reach 180 degrees.
     - R20 and R21 are 9 kohm instead of 3 kohm, which halves the error pair's transconductance and the loop gain at every frequency. R13 is 9 kohm, so the pair keeps its 40 uA and its slew. In the scratch deck (``c0f125E``) the swing settled at 0.908 V differential, within 0.4% between reference periods from 55 ns on. osc_bands at fast, 125 C then printed every figure (``build/signoff/amp-bands-fh``).
   * - With R20 and R21 at 9 kohm the start-up gain fell by up to 0.0014 (1.5582 against 1.5596 at slow, 125 C).
     - At no swing pkrh lies only 87 mV above pkh, which the more degenerated pair no longer switches fully. M4 then sinks less, Q13 carries less and the clamp lifted vc from 0.774 to 0.786 V at typical, -40 C. M5 already takes about 50 uA of the tail reference at the clamp, so the tail base fell by 4 mV. A smaller R13 (about 6 and 3 kohm) moved the tail base by less than 1 mV.
     - R22 is 300 kohm instead of 190 kohm, so Q14 and Q15 run at about 4 uA and vfl sits lower by the same log ratio. osc_startup then reads within 0.0006 of the earlier cells at every end.

The changes run against the limit cycle in the scratch deck are listed below. The swing is the differential amplitude averaged over each reference period from 60 to 77.5 ns, and a spread of more than a few percent between those periods means that the limit cycle remained.

.. list-table::
   :header-rows: 1

   * - Change
     - Swing from 60 to 77.5 ns (V differential)
     - Deck
   * - none (R20 and R21 3 kohm, R13 12 kohm, R31 10 kohm, C17 0.1 pF, R7 and R8 20 kohm)
     - 1.469 to 1.589, swing between 0.17 and 1.59 within each 3.5 ns
     - ``c0f125``
   * - R31 at 5 kohm (zero at 320 MHz)
     - 1.128 to 1.225
     - ``c0f125D``
   * - R7 and R8 at 10 kohm (detector hold pole about twice as high)
     - 1.318 to 1.494
     - ``c0f125B``
   * - R31 at 5 kohm and C17 at 0.2 pF (half the gain, same zero)
     - 0.914 to 0.928, still ringing by about 2% with a period near 25 ns
     - ``c0f125C``
   * - R20 and R21 at 6 kohm, R13 at 10.5 kohm
     - 0.889 to 0.956, ringing by about 4%
     - ``c0f125F``
   * - R20 and R21 at 9 kohm, R13 at 12 kohm
     - 0.893 to 0.896
     - ``c0f125A``
   * - R20, R21 and R13 at 9 kohm (kept)
     - 0.907 to 0.910
     - ``c0f125E``

With R13 left at 12 kohm the pair ran at about 30 uA and the settled swing at coarse 8 fell from 0.8767 to 0.8565 V differential in osc_bands at fast, 125 C (``build/signoff/amp-bands-fh-A``, which otherwise printed every figure), so R13 was lowered with the source resistors.

**The halved loop gain slows the slow corner.** The error pair's 9 kohm source resistors halve the loop gain at every corner and band, not only where it was too high. In osc_tran (schematic, runs ``build/signoff/amp-tran-*``) the swing at slow is still moving in the final window (settle_ns 46.3 ns at 125 C and 46.5 ns at -40 C, against 38.3 and 37.1 ns) and drops by 18% and 22% after the 5% vcc step instead of 7% and 13%. The start-up overshoot fell at every end (0.2% at typical, 5.3% at slow, 125 C, 1.0% at fast, -40 C and 44% at fast, 125 C, against 8.2%, 16.2%, 13.6% and 55%). osc_bands at slow, 125 C (``build/signoff/amp-bands-sh``) printed every figure and read every chain point within 0.6 MHz of the CI run of commit 4fa2c2d (fmin_ghz 11.3215 and fmax_ghz 13.1952 against 11.3215 and 13.1953). Its root point at coarse 8 was still settling after 20 reference periods (moved 0.45% against 0.13%) and read 3.1 MHz lower, and overlap_steps fell from 1.094 to 1.065 with it. Its stress peaks rose slightly: peak_vce_v 2.215 against 2.198 V, peak_bc_fwd_v 0.410 against 0.406 V (tails, lower band ends) and peak_lv_v 1.353 against 1.350 V (varactor, lower band ends). At typical, 125 C (``build/signoff/amp-bands-th``) osc_bands read fmin_ghz 11.7402, fmax_ghz 13.6965 and overlap_steps 1.139 against 11.7405, 13.6969 and 1.137, with peak_vce_v 2.3151 against 2.3149 V, peak_bc_fwd_v 0.473 against 0.542 V and peak_lv_v 1.425 against 1.522 V. Not fixed. A loop gain that holds over bands and corners would let the slow corner run faster again.

**The clamp follower's peak collector-emitter voltage rose at slow, 125 C.** With R22 at 300 kohm the clamp sits about 17 mV lower at slow, 125 C, and Q13 (vcc less vc) now sets the peak collector-emitter voltage during start-up there: 2.215 V in osc_tran (a copy of the run printing every device's peak, ``build/amp/vce-new``) and in the osc_bands root, against 2.198 V on the earlier cells. Q5 reads 2.198 V in the new run, so it most likely set the earlier peak. A feed of about 233 kohm would restore the clamp at slow, 125 C, but 240 kohm left the start-up gain up to 0.0008 under the earlier cells (1.5903 against 1.5911 at slow, -40 C). Not fixed.

osc_bands check run and cost
----------------------------

The failures below were met on the cells of commit 4fa2c2d, in the CI run of that commit, in runs of the bench at typical, -40 C (``build/signoff/bands-typ-cold``) and mismatch sample 1 (``build/signoff/bands-mm1``), and in a scratch LC deck run by ``ngspice -p``, one thread each.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The 200-step check of the frequency correction took 376 to 432 s of CPU at a corner and 774 to 837 s in a mismatch sample, about a quarter of each run.
     - A snapshot keeps the time step of the run that saved it, so the check could only run at its own step from power-up, 55 ns at four times the steps of the root.
     - The root saves a second snapshot 0.25 ns before its windows, and the check loads a copy of it in which the step and the largest step are a quarter of the root's. ngspice 45 stores stop time, step and largest step twice as three doubles in a row, and the bench fails when it finds them other than twice. The check then reads the root's own windows in 29 s of CPU at typical, -40 C, and every point fails when its largest time step is more than 5% off the step asked of its run.
   * - A run that stops for a snapshot and is then given a later stop stopped again at once.
     - A ``stop when`` condition stays met once it has been met.
     - ``delete all`` between the two stops. The saved vectors run on over the whole run.
   * - With the check's snapshot taken at 49.8 ns, the root point read 0.8863 V against 0.8862 V in the run before, at the same frequency.
     - The stop adds a time point, after which ngspice restarts its integration with a first-order step, so the root's waveform left the earlier one from 49.8 ns on.
     - The root stops at the start of the reference's falling edge (49.75 ns), where the pulse source already puts a time point.
   * - Mismatch samples 1 and 2 stopped at the bench's 60-minute limit in the CI run.
     - A sample keeps every mid unit, 1,260 more equations than a corner's merged bank. On the root deck from 0 to 4 ns that doubles the load time (13.68 s against 7.27 s of CPU), with the same time points and Newton iterations, and the mismatch models alone cost nothing (6.77 s with the bank merged).
     - The units stay, each with its own draw. The cheaper check saves about a quarter of a sample's CPU, and the bench's limit follows the measured cost.

Loop bench fit walks and fast operating point
---------------------------------------------

The failures below were met in the CI run of commit 4fa2c2d and in runs of ``signoff sim`` on the schematic (``loop-typ`` and ``loop-fast``), with scratch copies of the fast prefix deck run as ``op`` alone, one thread each.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At typical and slow the fit stopped with the walks reaching -5.76 to +4.32 ps (typical) and -5.95 to +4.25 ps (slow) about the lock point, short of the 4.35 ps (0.35 rad) asked on each side.
     - The walks stepped 0.18 rad a sample, more than the 0.15 rad band between the 0.35 rad asked and the 0.5 rad window, so the samples of a walk can all miss that band on one side.
     - The walks step 0.12 rad a sample over fourteen samples (the first dropped), which spans the same 1.44 rad. Either walk alone then reaches 0.35 rad on both sides for any centre within 2 ps of the lock point (lockcheck test ``walk-fit-off-centre``), and a walk of 0.18 rad misses for some centres (``walk-fit-coarse-step``).
   * - At fast (-40 C) the whole deck's operating point failed (dynamic and true gmin stepping, source stepping and the transient operating point all failed). The same deck with the DAC of the earlier landing converged.
     - The widened switch tree of the preset DAC. Every operating point of these decks, at every corner and in the bias cell's own bench, reaches NaN in the npn13G2 self-heating at its first Newton step and converges through dynamic gmin stepping, so the NaN is not the cause. With the new DAC at fast, gmin stepping failed. With the earlier DAC it converged, with the earlier pump alone it did not, and with the new DAC but the earlier sizes in only its first tree level, or in only its top three levels, it converged, so the failure is a marginal convergence of the whole tree rather than one node. The earlier string or header alone did not restore it. A 1 Tohm or 10 Gohm resistor from each of the 62 tree nodes to vss, ``rshunt=1e12``, no ``.ic`` on the bases and the preset held off each failed gmin and source stepping as well (those copies were stopped during their transient operating point).
     - The whole deck takes the DAC cut to the path of its code, as the fitted deck does (the selected path, the off switches beside it with their far ends on their ladder taps, the ladder, the bit inverters and the enable). That operating point converges at fast at codes 27, 29, 31 and 33. At typical the cut moves the operating point's ``vtune`` by 4.3 uV (0.5915759 V against 0.5915802 V at code 31) and leaves the supply currents unchanged to six digits. The DAC itself is unchanged, and the preset_dac bench still runs it whole. The bench's fast run (``loop-fast``) then solved both prefixes (codes 29 and 31) and ran to its verdict.
   * - At typical (run ``loop-typ``) the settling verdict failed (``fit_locked = 0``) although both runs ended within 0.167 ps of each other and held within 0.161 ps over the judged periods. Both runs, started 3.73 MHz fast at +6.07 and -4.88 ps from the fitted lock point of -26.78 ps, drifted about 0.4 to 0.8 ps a period, slipped one cycle between periods 80 and 110, and came back to about -24.4 ps by period 400, still moving by 1 to 3 ps every ten periods near the end. The plus run therefore started only 3.71 ps above the final point, short of the 4.4 ps (0.8 e) that the verdict asks.
     - The sampler's detector clips a few tenths of a radian from its zero, so the pump gives at most about +8 and -5.3 fC a sample (earlier typical run ``loop-typ2``) and the loop slews through the 3.73 MHz start offset (the first preset code at least 2 MHz above the lock point). The gaps then fit no loop gain near the model's (``settle_gain_factor`` 0.053, rms 4.1 ps).
     - Open, with the sampler's hold path. The bench ran the pair to its cap of 400 periods and printed no lock.
   * - At fast (run ``loop-fast``) the settling pair, started 2.78 MHz fast at +5.38 and -5.62 ps from the fitted lock point of 36.2 ps, slipped a cycle between periods 110 and 140 and was still 21.4 ps apart at its cap of 400 periods (``settle_gain_factor`` 0.398, ``kd_kvco_ratio`` 0.616 at trim 4).
     - As at typical, with a lower loop gain (Kd 3.50 uA/rad at trim 4 against 5.14 at typical).
     - Open, with the sampler's hold path.

Sign-off run of the degenerated amplitude loop
----------------------------------------------

The CI run of commit 79246e5 (clean clone, 8 cores, schematic) ran the cells above with the osc_bands check from the root's snapshot and the loop bench's finer walks. osc_bands printed every figure in all eleven runs, and the range, overlap and mid-step rows were met at every corner, temperature end and sample. The failures below were met in that run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench stopped at typical and slow in its first search decks: the transient operating point failed (gmin and source stepping), with singular-matrix warnings on ``xosc.xcore.ctf``. At fast it ran on.
     - KLU together with the 20 mV kick on the oscillator's bases (``.ic``). Copies of the failing decks solved without KLU, with the kick, at typical and slow, and solved with KLU without the kick. The same copies solved with gmin at 1e-10, which moves ``vc`` by 7e-7 V, and that option is not used.
     - The open-loop frequency decks run without KLU. The bench's runs at typical and slow on the present cells (``loop-typical-k``, ``loop-slow-k``) then passed the search, the counts and the prefixes.
   * - The iq bench stopped at slow: the root run's swing moved -2.28% over its last reference period at 20 ns.
     - The error pair's 9 kohm source resistors halve the amplitude loop's gain, and at slow the swing still moves 20 ns after the operating point.
     - The root settles 40 ns. At slow the swing then moves -0.019% over its last period and the output swing is 728.84 mV (run ``iq-slow-40``).
   * - The model bench did not finish at slow within its 35-minute limit, so loop_bandwidth, phase_margin, lock_time and both ramp rows have no slow figure in that run. Typical and fast took 23 and 25 minutes.
     - About 16 ngspice processes shared the 8 cores for the first hour (osc_bands at two runs at once in eight slots), and osc_bands took about a third more CPU a run than on a lightly loaded machine (run bands-typ against the CI run). The slow bench's own cause of its longer run was not traced.
     - The model bench's limit is 60 minutes, and CI runs osc_bands one ngspice run at a time (at slow, 125 C: 946 s of CPU and 971 s of wall time on an idle machine, every figure as in the CI run, run bands-j1). Neither has been through a CI run.
   * - The mismatch samples settle the swing at 0.754 to 0.981 V differential (0.377 to 0.490 V a side) on their bands, against 0.83 to 0.92 V at the corners.
     - Not traced. The replica and peak detector pairs and the trim set the target, and their mismatch is not trimmed.
     - Open (amp_target).

Whole-deck offset, preset release and hold nodes
------------------------------------------------

Run ``loop-typ-a`` (``signoff sim signoff/ilmsubsampler.toml loop --corner typical`` on commit cf6f87d, schematic, four runs at a time) printed the same figures as ``loop-typical-k``: ``locked`` 1, ``whole_deck_offset_mhz`` -0.835, ``transistor_start_offset_mhz`` +0.632 at preset code 34, ``kd_trim4_ua_per_rad`` 4.745 from the fit walks on the whole deck. The offset was split by reading the two ten-cycle runs' files window by window (2.5 ns each).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole deck runs 0.835 MHz below the frequency that the prefix and Kvco give at its mean vtune, over 0.5 MHz.
     - The two runs differ at the same vtune. The plus run (start +6.18 ps) sits 0.16 to 0.23 MHz below the prediction in every window from 25 to 45 ns, and the minus run (start -4.83 ps) 0.73 to 0.75 MHz below, so the sampling instant pulls the oscillator by about 0.55 MHz over 11 ps (0.86 rad) of sampling phase. The fitted oscillator has no such pull, and the prefix counts its frequency at the sampling phase where it happened to stop. The hold nodes fall to -0.09 V in the fit walks and -0.07 V in the minus run, which points to the sampler's charge at the sampling instant (finding 34); that has not been run apart from the rest of the deck.
     - Open, with the sampler's hold path. The bench now prints the offset of each run (``whole_deck_offset_plus_mhz``, ``whole_deck_offset_minus_mhz``) and the hold nodes' lowest level from power-up (``hold_min_prefix_v``) and from the snapshot (``hold_min_v``).
   * - At the preset's release vtune steps from 0.621 V to 0.638 V within 0.3 ns, and decays back over about 9 ns, so every run from the snapshot starts with a frequency step of about +3.6 MHz that shifts its phase by about 2.5 ps over the first ten periods.
     - The preset switch in the pump (32 um nmos and 128 um pmos) dumps about 55 fC into vtune as it opens (the pump's sense source reads 250 uA over 0.3 ns), most of it the pmos channel, onto the 2.5 pF of C2. It then shares with C1 through R1.
     - See the preset path notes.

The release step was reproduced in a scratch deck of the pump's preset gate alone (its inverter, the 32 um nmos and 128 um pmos, the loop filter, and the DAC as 300 ohm to a fixed level, typical): 10.5 / 14.6 / 27.2 mV at 0.3 / 0.62 / 0.9 V. The pmos channel dominates. Equal widths of 32 um give -5.1 / -2.1 / -1.0 mV, 8 um nmos with 16 um pmos -0.12 / +0.75 / +1.47 mV, and 8 um each -1.41 / -0.59 / -0.36 mV (run folder lead-release).

The preset gate is now 16 um nmos and 24 um pmos. In the same scratch deck its release leaves -1.31 / +0.31 / +1.38 mV at typical, -0.77 / +0.36 / +1.19 mV at slow and -2.14 / +0.07 / +1.80 mV at fast (0.3 / 0.62 / 0.9 V), against 9.5 to 32.4 mV with the 32 and 128 um gate. The preset_dac bench at slow then printed preset_settle_ns 889.85 (run lead-preset-slow; 820 ns with the wide gate in the earlier notes) and preset_step_max_mv 9.028, and sampler_pump at fast kd_ua_per_rad 4.974 and pump_offset_span_na 549.6 (run lead-sp-fast).

At slow (run ``loop-slow-a``, commit 3c7e319, before the preset gate change, three runs at a time) the whole deck read -0.562 MHz in the plus run and -0.693 MHz in the minus run, the hold nodes fell to -0.314 V from power-up and to -0.095 V from the snapshot, ``kd_trim4_ua_per_rad`` was 5.001 and ``count_error`` 1 again (``fit_locked`` 1 at 168 periods, ``settle_gain_factor`` 0.405). The bench took 2,965 CPU-s and 1,566 s of wall time.

After the preset gate change, run ``loop-typ-b`` (commit 1188115, typical, schematic) printed ``locked`` 1, ``count_error`` 0, ``correction_sign`` 1, ``settle_gain_factor`` 0.473, and ``whole_deck_offset_mhz`` -0.909 (-0.356 in the plus run, -0.909 in the minus run), with the hold nodes at -0.171 V from power-up and -0.090 V from the snapshot. Both ten-cycle runs now make their first correction the right way (``first_correction_minus`` 1, against -1 in ``loop-typ-a``), but the offset is not smaller, so the release step was not its cause. The offset stays on the pending list with these two attempts (the preset from the prefix's count, and the quiet release), and its cause, the pull of the sampling instant, goes with the hold path.

Preset path bypass, first attempt
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The preset settled to 1 mV at code 30 in 1.26 us at slow (model bench run preset-model-slow), longer than FINE's 0.96 us dwell, bounded by the filter's R1 (3.46 kohm) in series with C1 (about 55 pF). A pass gate across R1 (16 um nmos, 64 um pmos, on preset_en and its inverse, which gives the filter the pins preset_en and vdd) was tried on a branch. A scratch deck at slow (code 30 from 0.3 V, DAC, pump and filter on the schematic, run folder logic-hand-preset) settled to 1 mV in 565 ns with a step of +1.42 mV at release, and the preset_dac bench at slow printed a full-scale settling of 341.8 ns to 5 mV and a largest step of 9.03 mV (run logic-preset_dac-slow). R1 then no longer bounds the settling. The DAC's own output resistance does (1.16 kohm at code 30 at slow, about 100 ns on 57.5 pF), so half the dwell needs that resistance under about 0.9 kohm or a driver on the DAC's output. The bypass was not merged, since the model bench's decks instantiate the filter with its two pins and were not changed and run with it.

Sampler switch driver above its rail
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The whole deck's ten-cycle run at typical (run loop-typ-a, transistor_plus) was read from 46.0 to 47.0 ns. Two effects lift ``gate_s`` above vdd. During track it ripples from 1.180 to 1.216 V at twice the oscillator frequency, because the emitters carry a common-mode second harmonic (about 1.16 to 1.28 V) that the two main switches couple onto their shared gate, and the 3 um MBP holds that gate only through its on-resistance. The sampler_pump bench drives the emitters differentially and cannot show it. At the end of track ``gate_s`` peaks at 1.260 V about 25 ps after ``trk`` falls: ``trk_n`` rises slowly (0.66 V in 40 ps) into the 20 um MBN, which kicks ``mid_s`` from 0.81 to 1.00 V through its gate-drain overlap, and ``gate_s`` rises through MBP's overlap as MBP turns off. A faster first stage into ``trk_n``, a smaller or later pull-down and a clamp on ``gate_s`` are the candidates, none tried yet.

The leak devices MLP, MLN, MLDP and MLDN have gate and source on ``vcm``, so they conduct strongly once a hold node is a threshold below ``vcm``, and a held swing of 0.4 V turns them on even without the switch charge. The sampler_pump walk at typical reached a held difference of only -0.337 to +0.375 V (run sampler-base-typ), so the bench needs a larger walk to show the 0.4 V range.

Loop gain at the fast corner
----------------------------

The model bench printed bw_mhz 4.150 at fast in the CI run of commit 1188115 while the cells gave a narrower loop. Runs ``fast2`` (model bench at fast, schematic, with the bench changes of commit a9a6c27 on the cells of commit 6377d6f), ``r1-*`` and ``r2-*`` (model bench on trial pumps) and the pump's DC decks (operating points of the bias cell and the pump with hp and hn at 0.3 V plus and minus 5 mV, pulse high, vtune 0.6 V) are the runs named here.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench's Kd at fast was 4.848 uA/rad, where the transistor oscillator driving the same sampler and pump gave 3.771 (run fast2).
     - Kd was taken from sine sources on the emitters, fitted over 16 samples of 22.5 degrees. The transistor oscillator's common-mode second harmonic moved the held common mode with phase, the pump's tails were below saturation, and the charge curve was skewed (+7.1 fC and -3.5 fC either side of the zero at fast) with the stable zero on its weak side.
     - Kd comes from a walk of the transistor oscillator across the stable zero, 4.5 degrees a sample, with a cubic through the samples within 30 degrees. The tails are now saturated (below).
   * - The pump's gain at trim 0 was 0.714 of trim 4 at fast, and 1.109 at trim 7, where FINE's trim and the model take (trim + 3)/7.
     - The trim switched units into the reference of a single pair in moderate inversion, so it changed the current and left the width alone.
     - The pump is trimmed in slices of switch, tail and pair at one density on a fixed reference. The gain holds within 2% of (3 + trim)/7 (DC decks), and the new row pump_trim_law holds it within 3%.
   * - With slices, the output mirrors lost 6% to 21% of their gain from code 0 to code 7 at typical.
     - The pulse switches in the output devices' sources drop a voltage that grows with the current and degenerate the outputs but not the diodes.
     - Always-on copies of the pulse switches in the diodes' sources.
   * - Code 0 gave 0.469 of code 4 with a base slice of 3 units, against 0.429.
     - The mirror chain's small-signal gain falls as its current rises, because M5's output conductance works against the diode M7.
     - A base slice of 2.2 units.
   * - The pump's tail current moved by 33%, 51% and 14% over a held common mode of 0.15 to 0.45 V at typical, slow and fast with 1 um tails.
     - The tails ran below saturation (0.25 V across them at slow).
     - Tails of 9/3 um fingers with the pair at minimum length. The tail current now moves by 1.5% to 1.7%, and the walk's Kd matches or exceeds the sine run's.
   * - With saturated tails and the pair at 0.52/0.13 um the loop ran at 11.5, 12.1 and 8.3 MHz (runs r1-typical, r1-slow, r1-fast). A 47% cut of the DC gain (runs r2-*) lowered the walk's Kd by only 22% to 26%, to 8.3, 9.0 and 6.4 MHz.
     - The walk's Kd does not follow the pair's DC gain. The cause was not run apart from the rest of the deck.
     - The output devices and their pulse switches are drawn at 3/4 of the diodes, which scales every current that reaches vtune by exactly that ratio.
   * - The pump gain deck echoed one value where two were due.
     - Each op opens a new plot, so a vector made after the first op was no longer found after the second.
     - Each probe current is echoed straight after its own op.
   * - In a walk planned at 5.5 degrees a sample, the oscillator's own step grew from 5.6 to 6.1 degrees and left exactly 5 samples on each side of the zero.
     - The plan takes the frequency counted before the snapshot, and the oscillator's own step in the walk differed from it. The cause was not run apart.
     - 4.5 degrees a sample, 19 samples.
