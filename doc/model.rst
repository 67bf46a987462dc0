Behavioural model
=================

The behavioural model is the whole PLL as one ngspice subcircuit, ``ilmsubsampler_model`` in ``model/ilmsubsampler_model.spice``. Its oscillator is a phase-domain Verilog-A module compiled by OpenVAF, its sampler, pump and filter are ngspice elements, and its control logic is the RTL of ``rtl/`` run in Icarus through d_cosim. Every number in it comes from a parameter file that the model bench measures from the transistor cells at one corner.

Oscillator
----------

The module ``ilm_osc`` (``model/ilm_osc.va``) holds the excess phase x of the oscillator, in cycles, as the voltage of its node ``phase``. It never integrates the carrier itself, which would lose the phase in rounding after a few microseconds. The oscillator frequency is

.. math::

   f = f_\mathrm{band}(c) - u_\mathrm{mid} (m - 32) + K_\mathrm{vco} (v_\mathrm{tune} - 0.6) + k_T (T - T_0)

and the module integrates dx/dt = f - 32 f_ref + s with f_ref = 400 MHz. The coarse code c, the mid code m, the temperature T in degrees Celsius and a frequency shift s in MHz are node voltages. The temperature and the shift are inputs because OpenVAF compiles continuous-time code only, so a ramp must arrive as a waveform on a node. f_band(c) is linear between the table entries, so that a code change during the bridges' 20 ps edges does not step the solver. The node carries a conductance of 1e-15 S to ground, which is negligible over any run, and a model deck sets ``.ic v(phase)=0``.

Loop elements
-------------

The reference edge falls on a whole number of carrier cycles, so the held voltage at each sample needs the excess phase only:

.. math::

   v_\mathrm{held} = 2 A \sin(2 \pi x)

where A is the sampled amplitude per side (``amp_v``). A switch tracks this voltage for 30 ps after each rising reference edge and a 1 pF capacitor holds it. A longer track phase would follow the beat during acquisition and force steps of a few picoseconds. The pump is a current source on vtune that is on for ``pulse_s``, starting 100 ps after the edge, with

.. math::

   g_m = \frac{K_d T_\mathrm{ref}}{2 A T_p} \, G(\mathrm{trim})

so that the charge per reference period is K_d T_ref per radian of oscillator phase at trim 4. G is the pump cell's own gain at each trim code against trim 4 (``pump_gain_0`` to ``pump_gain_7``), which the B source takes as a ``pwl()`` of the pump units (trim + 3). The pump is trimmed in slices at one current density, so G follows (trim + 3)/7 within 2% at every corner, and the model bench's row pump_trim_law holds it within 3%. The current leaves vtune while the held voltage is positive, which is negative feedback. The filter is ``r_filter`` in series with ``c_filter``, with ``c_filter2`` across. The preset is a switch from vtune to ``preset_v0 + preset * preset_step_v`` with a resistance r_p that reproduces ``preset_settle_s``, the cell's settling to 1 mV from a 0.3 V step. Because ``r_filter`` lies in series with ``c_filter``, the slow part of that step response decays with (r_p + R) C1 + r_p C2 and starts at 0.3 V r_p / (r_p + R), so

.. math::

   t_\mathrm{settle} \approx \left((r_p + R) C_1 + r_p C_2\right) \ln \frac{300\, r_p}{r_p + R}

which the model solves for r_p in four fixed-point steps from r_p = t_settle / ((C1 + C2) ln 300). At the typical parameters this gives 1.88 kohm, and a plain RC deck with it settles in 1.200 us against the 1.202 us of the parameter file. The first form of the model used the starting value alone (4.01 kohm), which settles in 1.87 us. The pump runs through the preset as well, as the cells do, so the logic keeps the pump at trim 0 while the preset is on.

The phase monitor compares the held voltage with plus and minus ``amp_v``, and the tune window compares vtune with the four ``window_*`` thresholds. The helper's Johnson ring is made from the total cycle count N = 32 f_ref t + x. Bit i is high while (N - 16 (i + 1)) modulo 128 is below 64, which gives the legal states in order, one every 16 cycles. While ``pd_helper`` is high the ring stands in state 0000, as the powered-down helper does. This also removes eight comparator edges every 10 ns from a locked run. The clock clk_logic is the reference divided by 4 in two toggle flip-flops. ref_ok is held high.

The I and Q outputs sit at vcc - 0.25 V behind 50 ohm. With the instance parameter ``carrier=1`` they also carry 0.2 V of the 6.4 GHz carrier, which forces steps of a few picoseconds and is meant for short runs only.

Control logic
-------------

``model/pll_ctrl_cosim.sv`` wraps ``pll_ctrl`` for d_cosim. It passes the number of mid units that are in (mid_n low) as a 7-bit code in place of the 64 lines, because the units are equal and 64 bridges would dominate the time of every step. The Icarus bridge of ngspice 45 hangs on a port of 33 bits and passes only zeros from a port of 64 bits or more, so the wrapper splits the 40 inputs and 41 outputs into ports of at most 32 bits. The bridge joins them in port order, most significant bit first, which is the order of the instance line. The logic sees one reset pulse from 2 ns to 10 ns after the start of every run, because Icarus takes an input that is low from time zero as no edge and would leave its registers unknown.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - ref
     - in
     - 400 MHz reference, 0 to 1.2 V, threshold 0.6 V
   * - outi_p, outi_n, outq_p, outq_n
     - out
     - 6.4 GHz I and Q, each a level behind 50 ohm of source resistance (the model's output, not the spine load of the out_buffer cell)
   * - lock
     - out
     - 0 or 1.2 V, high while locked
   * - rst_n
     - in
     - reset, low active
   * - psel, penable, pwrite, paddr7 ... paddr0, pwdata15 ... pwdata0
     - in
     - register port in the clk_logic domain
   * - prdata15 ... prdata0, pready
     - out
     - register port
   * - vcc, vdd, vss
     - supply
     - 1 Mohm loads only

Bus pins are written msb first without brackets. The instance parameters are ``temp_start`` and ``temp_end`` (degrees Celsius, both ``temp_c`` by default), ``ramp_start`` and ``ramp_time`` (a linear temperature ramp between them), ``shift_first`` and ``shift_last`` (MHz added to the oscillator, 0 by default), ``shift_start`` and ``shift_time`` (a linear move from the first shift to the last) and ``carrier``. Internal nodes can be probed through the instance, for example ``v(xdut.vtune)``, ``v(xdut.phase)``, ``v(xdut.coarse_code)``, ``v(xdut.mid_code)`` and ``v(xdut.cal_fail)``.

Parameter files
---------------

Each file in ``model/params/`` holds plain ``.param`` lines in SI units for one corner. The files are generated by ``make model-params``, which runs the model bench at each corner and copies its parameter file, and their first line names the generator and the commit that they were measured on. They are never edited by hand. ``pump_trim`` is the trim that the logic set in the bench's cold start, and the model itself does not read it.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Measurement
   * - f_band_0 ... f_band_15
     - Hz
     - oscillator with sampler, reference buffer and divider on its emitters and the pump and phase monitor on the hold nodes, mid 32, vtune 0.6 V, counted over one reference period once the run has settled and corrected for the trap error (see Oscillator runs). Codes 0 and 15, the root code and the landing code are simulated, the others lie on a line in 1/f\ :sup:`2` between them
   * - mid_unit_hz
     - Hz
     - landing code, mid 32 against mid 40 at vtune 0.6 V
   * - kvco_hz_v
     - Hz/V
     - landing code, vtune 0.55 V against 0.65 V at mid 32
   * - tc_hz_k, temp_c
     - Hz/K, C
     - landing code at the corner's temperature against a run at 40 K toward the middle of the range (67 C at typical, 85 C at slow, 0 C at fast). The ends themselves are not used, because at slow the bias cell finds no operating point at -40 C
   * - kd_a_rad
     - A/rad
     - the transistor oscillator at the landing point driving the sampler and the pump (trim 4), in a walk of the reference phase from the landing run's snapshot (see Phase detector gain)
   * - pump_offset_a
     - A
     - reference buffer, sampler, pump (trim 4), filter and phase monitor, with the emitters as sine sources at the measured swing and level, 1/16 of a reference cycle off 32 times the reference. The mean charge of the 16 periods
   * - amp_v, pulse_s
     - V, s
     - same run: half the held differential amplitude, and the width of the pump pulse at vdd/2
   * - pump_gain_0 ... pump_gain_7
     - 1
     - bias cell and pump alone, operating points at each trim code with hp and hn 5 mV either side of 0.3 V and then the other way round, pulse at vdd and vtune at 0.6 V. The transconductance at each code against that at trim 4
   * - emitter_swing_v, landing_coarse
     - V
     - landing code: emitter swing per side, and the coarse code nearest 12.8 GHz
   * - preset_v0, preset_step_v, preset_settle_s
     - V, V, s
     - the preset_dac cell at codes 0 and 63 through the pump's preset switch into the filter (operating point), and the settling to 1 mV at code 30 from vtune 0.3 V. While the bench's netlist holds no preset_dac cell, the bias cell's v_preset stands for code 30 and the step is the 10 mV design step, which the bench says in its output
   * - r_filter, c_filter, c_filter2
     - ohm, F
     - loop_filter cell's admittance at 1 kHz (C1 + C2) and 1 GHz (1/R and C2)
   * - window_out_lo ... window_out_hi
     - V
     - the tune_window ladder taps at the operating point

Oscillator runs
---------------

Every oscillator figure comes from a transistor run of the osc subcircuit with the sampler, reference buffer and divider on its emitters. The pump (trim 4, preset off, pulse from the reference buffer) and the phase monitor load the hold nodes as in the loop, and the pump's output reaches the vtune node, which a source holds, through a 0 V probe. Every run therefore carries the loop's load on the hold nodes, and every snapshot holds the circuit that the Kd walk needs. Each run is an interactive ngspice session, which the bench pauses at the end of every block of 32 cycles (one reference period) to read the run so far. A count spans whole reference periods because the sampler loads the tank differently in track and hold, and the frequency moves by about 2 MHz between the two halves of a reference cycle. It spans two of them, and the counts slide on by one reference period, because the frequency also alternates from one reference period to the next, by 0.6 MHz at coarse 8 at typical (run model-fallback), which kept a root run there from meeting the 0.5 MHz test of single periods. The swing per side moves by about 1% within a reference period, so the settling test takes the swing over the whole count.

The slow nodes are settled once a corner. The root run starts from power-up at the landing code of the corner's committed parameter file (code 8 when there is none), counts its point and saves a snapshot (``snsave``). Every other point of the corner is a run of its own that loads this snapshot with its own code sources (``snload``) and steps from the root's point to its own one period later, so the runs go in parallel, one ngspice thread each. The snapshot keeps the time step and the stop time of the root run, so every oscillator deck is laid out for 2,000 periods and is stopped by the session. The decks carry neither KLU nor rshunt, because a snapshot saved with either crashes ngspice 45 when it is loaded.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Point (coarse code, vtune in V, mid code)
     - Counts that must agree
   * - root
     - power-up, small differential ``.ic`` on the bases
     - (expected landing code, 0.6, 32)
     - 3, judged from period 128, at most 640
   * - band_0, band_15
     - root snapshot
     - (0, 0.6, 32), (15, 0.6, 32)
     - 3 within 2 MHz, at most 480 periods after the step
   * - root_mid, root_down, root_up
     - root snapshot
     - (root code, 0.6, 40), (root code, 0.55, 32), (root code, 0.65, 32)
     - 2, at most 160 periods after the step
   * - warm
     - power-up at 40 K toward the middle of the range
     - (root code, 0.6, 32)
     - 3, judged from period 128, at most 640
   * - kd_walk
     - snapshot at the landing code
     - (landing code, 0.6, 32), reference period stepped
     - none, runs to its last sample

Counts agree when their swing is within 0.5% and their frequency within 0.5 MHz, unless the table says otherwise. The first count of a snapshot's run starts 8 periods after its step, and the count that is kept must hold its swing within 2% between its two reference periods. A run that does not settle within its limit fails, and so does the bench.

The landing code comes from the table of codes 0 and 15 and the root code. Where it is not the root code, the points of the root code are set aside, and a landing run settles at the landing code from power-up, as the root run does, and saves a snapshot of its own. It takes a slot ahead of any run of the root code that still waits for one. The mid and vtune points then start from its snapshot, Kd is measured again at the landing swing, and the warm run goes again at the landing code from the landing run's slow nodes (mean over its counted window, by ``.ic``). This costs one more run in series. A landing run that stepped from the root snapshot instead (coarse 8 to 5 at typical, run model-fallback2) still crept by about 0.5 MHz a reference period 488 periods after its step, and failed.

Trap at 50 steps a cycle turns the oscillator by 2 atan(ωh/2) a step, so a counted frequency reads about (ωh)\ :sup:`2`/12 low, 1.3e-3 or about 17 MHz at 12.8 GHz. Every counted frequency is raised by the exact inverse,

.. math::

   f = \frac{\tan(\pi f_\mathrm{counted} h)}{\pi h}

before it enters the table, the landing choice or a slope, and the bench prints the correction at the landing point as ``trap_correction_mhz``. The inverse is exact for a sinusoid only. On the oscillator deck it was checked by the step itself (50, 100 and 200 steps a cycle moved the period by 9.93e-4 and 2.52e-4, against 9.87e-4 and 2.47e-4 from the formula). The model bench runs no second step size.

Phase detector gain
-------------------

Kd is measured with the transistor oscillator driving the sampler and the pump, because the oscillator's emitters carry a common-mode second harmonic that sine sources lack, and because the charge curve clips about 25 degrees either side of its zero, which the sine run's 22.5 degree samples cannot resolve. On a pump whose tails followed the held common mode the walk read 3.771 uA/rad at fast against 4.848 from the sines (run fast2), and on the present pump it reads 5.829 against 3.946 (run params-fast).

The walk (run kd_walk) is a chain from the snapshot of the run at the landing code, root or landing. It holds that run's codes and vtune and replaces the reference source by one whose period turns the oscillator by 4.5 degrees a sample, in the direction of the sine run's walk:

.. math::

   T_\mathrm{walk} = \frac{32 + 4.5/360}{f_\mathrm{counted}}

f_counted is the run's counted frequency, without the trap correction, because that is the frequency the simulator runs at. The first edge comes at least 0.2 ns after the snapshot. One sample is skipped, because the source changes at the snapshot, and 19 samples are counted. The first counted sample is placed 40 degrees before the stable zero from three facts: the phase of the stable zero in the sine run, the delay from the reference edge to the fall of trk in that run, and the last rising zero crossing of v(ep,en) and the period at the end of the run that saved the snapshot. The walk then spans about 40 degrees either side of the zero and runs for 21 trk falls, about 51 ns from the snapshot.

The phase of each sample is the oscillator phase at the fall of trk, from the rising crossings of v(ep) - v(en) either side of it, so phase 0 is the rising crossing as in the sine run. The charge of a sample is the integral of the probe current from its trk fall to the next. The probe current is positive into vtune. A phase that rises from one sample to the next means an oscillator that runs fast, so with Kvco positive the stable zero is the crossing at which the charge falls as the phase rises. In this convention it lies near 195 degrees at fast, in the sine run as well as in the walk. A cubic is fitted to the samples within 30 degrees of that crossing, and

.. math::

   K_d = \frac{1}{T_\mathrm{ref}} \left| \frac{dQ}{d\phi} \right|_{Q = 0}

at the zero of the cubic, with T_ref = 2.5 ns. The bench fails when the walk does not cross the stable zero, when the cubic rises through its zero, or when fewer than 5 samples lie on either side of the zero within the window. The 5 samples need a step under 6 degrees. The oscillator's own step is not exactly the planned one: in a walk planned at 5.5 degrees at fast it grew from 5.6 to 6.1 degrees from the first sample to the last, which left exactly 5 samples on each side, so the step is 4.5 degrees.

The sine run stays for ``pulse_s``, ``amp_v`` and ``pump_offset_a``, and its Kd is printed as ``kd_sine_ua_rad``. Its stable zero is the falling crossing of its 16 charges taken once round the cycle, and the bench fails when there is not exactly one.

Running the model
-----------------

A deck that uses the model includes one parameter file ahead of the subcircuit, loads the compiled oscillator in its control block, and runs in the folder that holds the compiled logic::

    openvaf model/ilm_osc.va -o RUN/ilm_osc.osdi
    iverilog -g2012 -o RUN/pll_ctrl_cosim model/pll_ctrl_cosim.sv rtl/*.sv

    .include model/params/typical.spice
    .include model/ilmsubsampler_model.spice
    xdut ref outi_p outi_n outq_p outq_n lock rst_n psel penable pwrite paddr7 ... pwdata0
    + prdata15 ... prdata0 pready vcc vdd 0 ilmsubsampler_model
    .ic v(xdut.phase)=0
    .tran 50p 20u 0 200p
    .control
    pre_osdi ilm_osc.osdi
    run
    .endc

Model bench
-----------

The model bench (``tclsh benches/loop.tcl model``, code in ``benches/lib/model.tcl``) runs the block measurements above at the corner, writes ``params.spice`` into its run folder, and prints each figure as ``name = number``. It runs at most three simulations at once, one thread each, and ``MODEL_JOBS`` sets another count. A run starts as soon as the figures that it needs are in, and the oscillator and phase detector runs take a free slot ahead of the filter and preset runs:

#. the root and warm runs from power-up, with the filter, the pump gain deck, the preset runs and the window ladder in the slots left
#. the sine phase detector run at the root run's swing, ahead of band_0, band_15 and the three landing points from the root run's snapshot
#. the Kd walk from the snapshot at the landing code, ahead of the others, once the landing code and the sine run are in
#. the cold start and the two temperature ramps of the whole model, once every block figure is in

A note gives the period from which each oscillator run counted its point, and another the CPU time of every run. A failed run stops every other run of the bench.

The bench then compiles the RTL and runs a 30 us cold start of the whole model at the corner's parameters and temperature, with rst_n released at 51 ns. ``lock_time_us`` is the time from that release to the last rise of lock, which must stay high to the end of the run. Without such a rise the bench prints a note and no lock time. ``cal_fail`` is the flag at the end of the run. The behavioural runs take steps of at most 1 ns, where they took 200 ps before. The pulse and sample edges set most of their steps, so the larger limit saves only about a tenth of the steps. A 30 us cold start on the earlier typical parameter file gave the same lock time (18.092 us) and final vtune with either limit, and the -40 to 125 C ramp of the typical run below, rerun with 200 ps, gave the same first lock (18.143 us), drops (0), peak error (2.629 ps) and mid codes, with 8% more steps.

Last, the bench builds the linearised loop and runs an AC analysis on it: the pump as a transconductance on the phase error, the filter, the Verilog-A oscillator and a delay of half a reference period for the sample and hold. The pump trim is the one that the logic set at the end of the cold start (``trim``), read from the pump units of the model, so the figures hold the loop as FINE leaves it. The bench also prints in a note the trim that the measured Kvco would give at the design's 200 MHz/V (FINE's round(7 x 200 MHz/V / Kvco) - 3), because FINE measures Kvco through the preset DAC and its step moves with the corner. The linearised pump takes ``kd_a_rad`` times the table's ``pump_gain`` at that trim. ``bw_mhz`` is the -3 dB frequency of the closed loop against its gain at 10 kHz, and ``pm_deg`` is 180 degrees plus the open-loop phase where the open-loop gain falls through one. ``kd_kvco_rel`` is Kd Kvco at that trim against the same product from ``model/params/typical.spice``, at the trim that file records (``pump_trim``) or, for a file without it, at the trim from its Kvco. A typical file without the pump gain table gives no ``kd_kvco_rel``, and the bench says so in a note. The bench adds ``pump_trim`` to its own ``params.spice`` once the cold start has run.

Bench cost
----------

The table lists the runs of the model bench at typical in run model-typ (schematic, ``MODEL_JOBS=2``, on a machine shared with other benches at a load average of 6 to 8). The CPU times are those that ngspice reported, less the root run's share that a run from its snapshot reports as well, and with the load on the machine they vary by up to a half.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU (s)
   * - root
     - 20.0 ns from power-up
     - 118
   * - warm
     - 22.5 ns from power-up
     - 139
   * - band_0, band_15
     - 23 and 25.5 ns from the snapshot
     - 118, 131
   * - root_mid, root_down, root_up
     - 8.1 ns each from the snapshot
     - 44, 42, 41
   * - kd
     - 46.7 ns
     - 48
   * - preset
     - 5 us
     - 26
   * - cold
     - 30 us
     - 55
   * - ramp_rise, ramp_fall
     - 156 us each
     - 282, 275

The filter run is an AC analysis at two frequencies, and the two preset levels and the pump gain deck are operating points (16 in the pump gain deck, about 2 s). The Kd walk came after this table. At fast (``MODEL_JOBS=3``) it simulated 50.7 ns from the root snapshot in 393 s of CPU, the longest oscillator run of the bench, and the whole bench took 1,073 s of wall time and 2,003 s of ngspice CPU. The whole bench took 722 s of wall time and 1,320 s of ngspice CPU, where run model-typ2 of the earlier bench took 1,379 s and 2,490 s with the same two slots. The block measurements took 6.2 minutes, of which the root run and band_15 in series are 4.6. The ramps then take 4.7 minutes of one thread each, and with two slots the cold start follows them.

A ramp takes 3.1 million time points, about 50 a reference period, where every reference period carries the reference edges, the sample and the pump pulse, each of which the step must resolve. A 20 us ramp deck with the register port's 29 bridges removed, run side by side with the whole one, took 46.8 s against 48.1 s, so those bridges are not where the time goes. A profile of a 5 us deck (perf) put 68% of the time in ngspice itself and 18% in the kernel, mostly in thread wake-ups from pthread_cond_signal, which is how ngspice hands each step over to the Icarus thread of d_cosim.

Temperature ramps
-----------------

Each ramp starts from a cold start at one end of the temperature range and then sweeps to the other end in 100 us, -40 to 125 C and 125 to -40 C. The RTL acquires lock in automatic mode on its own, and the drift tracking that follows the ramp is the one that runs after every lock. No register is written.

The mid code starts the ramp at its landing limit, the farthest from centre that acquisition can leave it (half a band step and one count of 25 MHz), on the side that the ramp drives it toward. The model has no counting error, so its acquisition never lands there by itself. The bench therefore shifts the oscillator with the ``shift`` input.

#. From time zero the oscillator at mid 32 in its landing band sits half a band step less one count from 12.8 GHz, which COARSE still resolves to that band. MID then sets the code most of the way to the limit.
#. From 21 us to 51 us, after lock, the shift moves on by two counts. The drift tracking follows it and carries the mid code to the limit, less at most the dead band of the inner window. The shift is slower than tracking can follow (one unit every 2.2 us), which at 22 us it was not at the slow corner.
#. From 54 us to 154 us the temperature ramps through ``tc_hz_k``. The run stops at 156 us.

The total shift is exactly the one that would put the limit code at vtune 0.6 V in the landing band at the start temperature. The landing band, the band step and the mid unit all come from the corner's own parameters. The code is read at the start of the ramp, and the bench fails when it lies on the wrong side of the centre, or short of the limit by more than the mid units that vtune can take up between 0.6 V and the inner threshold on the side that the shift drives it to. The tune window ladder follows vdd, so at fast (0.4725 to 0.7875 V) that room is 0.1875 V on the high side and 0.1275 V on the low side.

``ramp_lock_drops`` counts the falls of lock after its first rise, and ``ramp_error_ps`` is the peak phase error after that rise. The phase error is the excess phase x from its nearest whole cycle, where the loop settles, divided by 12.8 GHz. Both are the worse of the two ramps. A ramp in which lock never rises fails the bench. The bench prints a note for each ramp with the landing band, the mid code at lock, at the start of the ramp and at its end, the first lock and its own two figures. The ramp runs write their waveforms at 1 ns steps (``.option interp``) to keep the files small.

The verdict was checked once on a copy of the typical parameters of the model bench with ``tc_hz_k`` made ten times larger (-4.17 MHz/K), on the ramp from -40 C. Lock fell 5.1 us into the ramp with vtune at 0.95 V, beyond the outer threshold, and did not return before the end of the run. That ramp gave one drop and a peak phase error of 39.1 ps (half a cycle), so both figures fail their limits.

Lock transient plot
-------------------

``doc/plots/lock_transient.png`` is a 25 us cold start of the model at ``model/params/typical.spice``, drawn as vtune, the mid code and lock against time. It is generated by ``model/plot_lock.py`` (``make plots``, which needs matplotlib and the compiled model of ``make model``) and committed with it.

.. image:: plots/lock_transient.png


Results
-------

The parameter files in ``model/params/`` were written by runs params-typical, params-slow and params-fast (``signoff sim`` of the model bench on commit 0e4314e in a clean clone, ``MODEL_JOBS=2``, the three corners side by side, schematic block figures and model loop figures). They printed bw_mhz 6.095, 6.613 and 4.867, pm_deg 63.29, 63.30 and 60.54, kd_ua_rad 6.038, 5.688 and 5.829, lock_time_us 18.09, 18.09 and 17.37 and ramp_error_ps 2.61, 3.22 and 2.39 with no lock drops, at trim 4 at every corner, in 1,011, 1,361 and 1,145 s of wall time. Their pump figures are in the phase detector notes. The table below is from the earlier runs model-typ, model-slow and model-fast (``signoff sim`` on commit ab9a1a3, ``MODEL_JOBS=2``), on the pump with a single trimmed tail and with Kd from sine sources, and is kept for its oscillator figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical (27 C)
     - Slow (125 C)
     - Fast (-40 C)
   * - root code, landing coarse code, band point (GHz)
     - 6, 6, 12.764
     - 1, 2, 12.731
     - 11, 11, 12.795
   * - trap_correction_mhz
     - 16.663
     - 16.536
     - 16.784
   * - mid_unit_mhz, kvco_mhz_v, tc_mhz_k
     - 3.801, 216.29, -0.3360
     - 4.294, 219.51, -0.4490
     - 3.245, 195.03, -0.3226
   * - kd_sine_ua_rad (trim 4, sine sources on the emitters), trim set by the logic
     - 4.786, 5
     - 5.559, 6
     - 4.958, 5
   * - pulse_ps, amp_v, emitter_swing_v
     - 256.1, 0.184, 0.444
     - 356.8, 0.176, 0.460
     - 187.1, 0.182, 0.428
   * - r_filter_kohm, c_filter_pf, c_filter2_pf
     - 3.141, 49.99, 2.511
     - 3.460, 55.01, 2.762
     - 2.845, 44.98, 2.260
   * - preset_step_mv, preset_settle_ns
     - 9.505, 3264
     - 9.012, 4200
     - 9.994, 2293
   * - crossover_mhz, bw_mhz (limit 4 to 8)
     - 3.622, 5.440
     - 5.034, 8.072 (missed)
     - 3.189, 4.737
   * - pm_deg (limit at least 50)
     - 63.03
     - 62.24
     - 60.26
   * - kd_kvco_rel
     - 1.223
     - 1.621
     - 1.142
   * - lock_time_us (limit 20), cal_fail
     - 18.09, 0
     - 18.09, 0
     - 17.37, 0
   * - ramp_lock_drops (limit 0), ramp_error_ps (limit 20)
     - 0, 2.84
     - 0, 2.91
     - 0, 2.53
   * - wall_s, cpu_s
     - 722, 1320
     - 971, 1690
     - 821, 1518

kd_kvco_rel compares each corner with the typical parameter file that was committed before these runs (commit 1a7a905, trim 4). At slow the loop landed on coarse 2 rather than the root code 1, so the bench ran the landing code from power-up as well, which added about four minutes. The slow bandwidth misses its upper limit by 0.9%. Kvco there is 219.5 MHz/V at coarse 2, where the earlier bench read 212.6 MHz/V at coarse 1 from points counted one after another, and the logic sets trim 6 at slow as it did before. At slow the 0.55 V point settled 32 periods later than the 0.65 V point, so a drift of the landing snapshot over those 32 periods still enters the slow Kvco. At fast the ramp from 125 C ends at mid code 64, the end of the bank.
