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
   * - Coarse unit (LSB)
     - 2.44 um cap_cmim (9.3 fF) each side, 3.2 um switch, per position, binary to 6.89 um (72 fF)
     - about 105 MHz a step at fast, -40 C, where the lowest band reaches 12.21 GHz
   * - Mid unit
     - 1.3 um cap_cmim (2.7 fF) coupling, sg13_lv_nmos 1.0 um by 0.5 um, 15.6 kohm rppd to a 0.9 V gate bias
     - 0.56 fF a unit in small signal, about 5 MHz at typical and coarse 0
   * - Varactor
     - four slices, 4.2 um cap_cmim (27 fF) coupling, 1 um by 1 um, taps 1.15, 1.00, 0.85, 0.70 V, 10 kohm, one isolbox
     - staggered bias spreads the C-V step across the vtune window

Tuning banks
------------

The coarse switch nodes are biased at vdd/2 while off and at about 0.15 V (vlow) while on. A bit that is low leaves its bias node on a divider of two 78 kohm rppd, and a bit that is high pulls that node to vlow with an sg13_lv_nmos. Every switch node reaches the bias node through its own 20 kohm rppd. The customary vdd pull-up is not used because the off node rides the base swing and would reach about 1.9 V against the grounded gate.

A mid unit is an inversion-mode sg13_lv_nmos with its bulk on vss and its source and drain on mid_n. Its gate is AC coupled to the emitter and biased at 0.75 vdd (0.9 V) from an rppd divider inside the bank, decoupled by 600 fF. With mid_n low the channel is inverted (Vgs about 0.9 V) and the unit is in. With mid_n at vdd the source sits 0.3 V above the gate and 1.2 V above the bulk, so the channel stays off with a wide margin against the body effect. Both states are flat parts of the C-V curve (the unit changes by 0.46 fF of 114 fF over 165 K for the whole bank at code 32). The coupling capacitor is small next to the channel capacitance, so the gate swing is about half the emitter swing with the unit out and a quarter with it in. With the emitters at 0.45 V a side this puts the gate at most 1.11 V above the bulk. The v_half pin of the bank is kept in its pin list but is no longer used inside, because a 0.9 V bias drawn from v_half would load the sampler reference.

The varactor slices take vtune on source and drain. A slice whose bulk sat on vss would need its gate near 1.35 V to centre its C-V step at vtune 0.75 V, because the body effect raises the threshold with vtune, and the gate would then exceed the 1.32 V rating against the bulk. The slices therefore sit in one isolbox whose isolated p-well is tied to vtune, so source, drain and bulk move together. The n-well of the isolbox is on vdd, which keeps its diode reversed by 0.3 to 0.9 V over the vtune window. The diode is drawn in the schematic (D1, 12 um by 12 um). The mid units are not placed in isolboxes because each unit would need its own well.

The mid units and the varactor slices use the plain sg13_lv_nmos model (rfmode=0). The RF form doubles the run time of every oscillator bench with 128 mid units, and it gives a 15% larger small-signal unit step (0.64 fF against 0.56 fF), so the mid step figures carry that uncertainty.

Benches
-------

``benches/osc_tran.sp`` runs 512 cycles at coarse 8, mid code 32 and vtune 0.6 V and takes its figures from the last 64 cycles.

``benches/osc_bands.tcl`` measures settled oscillation at 37 points: the centre code, the mid unit step at both ends of the mid range at coarse 0 and vtune 0.6 V, and every coarse code at mid code 0 with vtune 0.90 V (band top) and at mid code 64 with vtune 0.30 V (band bottom). The emitters carry the real ref_buffer, sampler and iq_divider cells, with the reference running from a 50 ohm source with 80 ps edges, so the sampler switches as it does in the loop. The bias is the bias cell.

The amplitude loop settles over about 8 ns, far longer than a point can run. Two settling runs of 160 cycles are therefore made first, in parallel, at the top (coarse 0, mid code 0, vtune 0.9 V) and the bottom (coarse 15, mid code 64, vtune 0.3 V) of the tuning range. Each records its slow nodes (both ends of every cap_cmim of 100 um2 or more outside the banks, which includes the tail reference, detector and bias nodes) at the sample of its largest coil current in the last two cycles. A point starts from a blend of the two states by its place in the tuning range. The coil is a short at DC, so the bases are set apart by the voltage that drives the recorded coil current through the coil resistance, which the settling run measures from its own start. Each point then runs 8 cycles, followed by two windows of 16 cycles at the lowest expected frequency (11 GHz). The frequency is counted over both windows (32 cycles or more), and a point fails if its differential amplitude (half the peak-to-peak of ep-en) moves more than 2% from one window to the next or if either window holds fewer than 16 cycles.

The stress figures come from the netlist, not from a list of devices. The bench flattens osc (and the cells below it) from ``$SIGNOFF_NETLIST`` and ``spice/osc.spice`` and takes every npn13G2 and every sg13_lv device it finds. Each point writes every moving node of those devices, and the peaks are taken over both windows: the collector-emitter and base-collector voltage of every npn13G2, and the voltage between every two terminals of every sg13_lv device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - fmin_ghz, fmax_ghz
     - lowest band bottom and highest band top
   * - overlap_steps
     - least overlap of adjacent bands, in band steps (the step is the mean shift of the two band ends)
   * - mid_step_mhz
     - larger of the two mid unit steps at coarse 0
   * - centre_ghz
     - frequency at the centre code
   * - peak_vce_v
     - largest collector-emitter voltage of any npn13G2 of the oscillator
   * - peak_bc_fwd_v
     - largest base-collector voltage of any npn13G2 of the oscillator, negative while no junction goes forward
   * - peak_lv_v
     - largest voltage between two terminals of any sg13_lv device of the oscillator
   * - amplitude_min_v, amplitude_max_v
     - least and largest settled differential amplitude over the points

The points run as a pool of ngspice runs with one thread each, four at once unless ``OSC_BANDS_JOBS`` says otherwise. The decks use KLU with a 1 Tohm shunt on every node, because KLU alone loses the operating point of the present core at -40 and 125 C. A point costs about 45 s of CPU and each settling run about 150 s.

The deck pieces come from ``benches/lib/bands.tcl`` (``bands::circuit``, ``bands::settle_deck``, ``bands::point_deck``), and its measurement procedures (``bands::settled``, ``bands::peaks``, ``bands::range``, ``bands::overlap_steps``) are tested in ``tests/bands.test``.

Drift budget
------------

D is the frequency drift at fixed codes from -40 to 125 C (165 K), taken at the centre code (coarse 8, mid code 32, vtune 0.6 V) at the typical corner. Following Taha, Section 4.3.2, the relative frequency drift is minus half the summed relative drift of the tank capacitance and the coil inductance. Each part below was read from the kit's models or measured with a short run (``ngspice`` AC at 12.8 GHz at -40, 27 and 125 C, on the cells alone and on the whole oscillator linearised at its operating point). A capacitance change on an emitter was turned into frequency with the emitter sensitivity of 7.2 MHz/fF, which is the mid unit step at coarse 8 (about 4.0 MHz, from the 5.3 MHz step at coarse 0 in a run of the bench at typical and 27 C, scaled by the cube of the frequency) divided by the 0.556 fF of one unit.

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

The small-signal resonance sits about 1 GHz above the oscillation frequency, because the large swing averages the varactor and the junctions, so the large-signal drift must be read from osc_bands (``centre_ghz`` at both temperature ends) once the 125 C runs complete. The junctions and the rest of the core make up three quarters of D.

Mid bank sizing
---------------

The loop may lock at either temperature end and then drift over the whole range, so each half of the mid span (32 units) must hold D, the largest landing offset (half a band step and one count of the frequency helper) and a vtune margin. The margin is the distance from the inner to the outer window comparator (0.15 V) times Kvco. The half span is counted at the smallest unit, which is the slow corner at coarse 15. The unit must also stay at or below 6 MHz at the fast corner, where it is largest at coarse 0.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - D
     - 110 MHz
   * - Half a band step
     - 55 MHz (band step about 110 MHz at the bottom of the range, typical)
   * - One count
     - 12.5 MHz
   * - vtune margin
     - 0.15 V at 190 MHz/V, 28 MHz
   * - Half span needed
     - 206 MHz
   * - Unit at coarse 0, fast, -40 C (mid_step_mhz)
     - 5.62 MHz
   * - Unit at coarse 15, slow, estimated
     - about 3.2 MHz (half span about 100 MHz)

The unit changes with the cube of the frequency, so the largest unit (fast, coarse 0, 14.0 GHz) is about 1.8 times the smallest (slow, coarse 15, about 11.4 GHz, with the 10% larger coupling of the slow cap_cmim). With the largest unit at 5.6 MHz, the smallest is about 3.2 MHz and 32 units hold about 100 MHz, half of what D and the landing offset need. The bank keeps 64 units, sized for the 6 MHz limit. Closing the budget with units of this size needs 128 units (62 a half), or a smaller D from the core.

Results
-------

Figures from ``signoff sim ... osc_bands`` on the schematic, with osc_bands given the sampler, ref_buffer and iq_divider cells. The core and bias cells were those of the tree at the time of each run, before the amplitude loop rebuild was finished, so the swing is far above its 0.45 V target and the stress figures are not those of the finished core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast, -40 C
   * - fmin_ghz
     - 12.209
   * - fmax_ghz
     - 14.051
   * - overlap_steps
     - 0.99
   * - mid_step_mhz
     - 5.62
   * - centre_ghz
     - 12.942
   * - peak_vce_v
     - 2.498
   * - peak_bc_fwd_v
     - 0.961
   * - peak_lv_v
     - 2.495
   * - amplitude_min_v, amplitude_max_v
     - 2.155, 2.387

At the typical corner and -40 C, 34 of the 37 points settled (within 0.5%) and 3 band points stopped with "timestep too small" on the core follower xosc.xcore.xq2 while the swing was about 1.0 V a side, so the run gives no figure. Its point lines put the band tops at 13.548 GHz (coarse 0) to 11.974 GHz (coarse 15), the lowest band bottom at 11.711 GHz, the centre code at 12.435 GHz and the mid unit step at coarse 0 at 5.2 MHz. At the fast corner and 125 C the settling run stops with "timestep too small" in the bias cell (xbias.xq1) at 0.63 ns, so that run gives no figure. The largest lv voltages at fast, -40 C fall on the coarse switches (drain to source of an off switch in the C3 position, up to 2.5 V) and on the mid unit gates against the bulk (1.48 V), both driven by the 1.1 to 1.2 V swing a side. At the 0.45 V target the mid gates stay near 1.1 V (gate bias 0.9 V plus half the emitter swing).

Open items
----------

* The 125 C runs stop in the core or bias cell at every corner tried, so the large-signal D is not yet read from osc_bands.
* The mid bank does not hold D and the landing offset (see Mid bank sizing).
* The slow corner was not run after these changes.
* osc_bands takes about 27 minutes a temperature end with two runs at once on a loaded machine (about 51 CPU minutes), so CI needs four or more at once to stay under 15 minutes.
