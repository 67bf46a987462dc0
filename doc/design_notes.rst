Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix. All runs were schematic simulations in ngspice at the corner named.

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
