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

   g_m = \frac{K_d T_\mathrm{ref}}{2 A T_p} \cdot \frac{\mathrm{trim} + 3}{7}

so that the charge per reference period is K_d T_ref per radian of oscillator phase at trim 4. The current leaves vtune while the held voltage is positive, which is negative feedback. The filter is ``r_filter`` in series with ``c_filter``, with ``c_filter2`` across. The preset is a switch from vtune to ``preset_v0 + preset * preset_step_v`` with a resistance r_p that reproduces ``preset_settle_s``, the cell's settling to 1 mV from a 0.3 V step. Because ``r_filter`` lies in series with ``c_filter``, the slow part of that step response decays with (r_p + R) C1 + r_p C2 and starts at 0.3 V r_p / (r_p + R), so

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
     - 6.4 GHz I and Q, 50 ohm each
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

``model/params/typical.spice`` and ``fast.spice`` hold plain ``.param`` lines in SI units. They were measured on the cells of commit 0e0cbdc, before the amplitude clamp, the five-slice varactor and the sampler change, and the slow corner has no file. ``make model-params`` on commit 6b094ac wrote no file at any corner, because the model bench stopped on an unsettled swing in its oscillator runs (see Results). They are generated by ``make model-params``, which runs the model bench at each corner and copies its parameter file, and their first line names the generator and the commit that they were measured on. They are never edited by hand.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Measurement
   * - f_band_0 ... f_band_15
     - Hz
     - oscillator with sampler, reference buffer and divider on its emitters, mid 32, vtune 0.6 V, counted over 32 cycles once the swing agrees within 3% between the two halves of the count. Codes 0 and 15 and the landing code are simulated, the others lie on a line in 1/f\ :sup:`2` between them
   * - mid_unit_hz
     - Hz
     - landing code, mid 32 against mid 40
   * - kvco_hz_v
     - Hz/V
     - landing code, vtune 0.55 V against 0.65 V
   * - tc_hz_k, temp_c
     - Hz/K, C
     - landing code at the corner's temperature and 40 K toward the middle of the range (67 C at typical, 85 C at slow, 0 C at fast). The ends themselves are not used, because at slow the bias cell finds no operating point at -40 C
   * - kd_a_rad, pump_offset_a
     - A/rad, A
     - reference buffer, sampler, pump (trim 4), filter and phase monitor, with the emitters as sine sources at the measured swing and level, 1/16 of a reference cycle off 32 times the reference. The charge of each period against the phase at its sample is fitted near the zero crossings
   * - amp_v, pulse_s
     - V, s
     - same run: half the held differential amplitude, and the width of the pump pulse at vdd/2
   * - emitter_swing_v, landing_coarse
     - V
     - landing code run: emitter swing per side, and the coarse code nearest 12.8 GHz
   * - preset_v0, preset_step_v, preset_settle_s
     - V, V, s
     - the preset_dac cell at codes 0 and 63 through the pump's preset switch into the filter, and the settling to 1 mV at code 30 from vtune 0.3 V. While the bench's netlist holds no preset_dac cell, the bias cell's v_preset stands for code 30 and the step is the 10 mV design step, which the bench says in its output
   * - r_filter, c_filter, c_filter2
     - ohm, F
     - loop_filter cell's admittance at 1 kHz (C1 + C2) and 1 GHz (1/R and C2)
   * - window_out_lo ... window_out_hi
     - V
     - the tune_window ladder taps at the operating point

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

In the model bench at typical a 30 us cold start took 87 s of CPU and a 148 us ramp about 360 s.

Model bench
-----------

The model bench (``tclsh benches/loop.tcl model``, code in ``benches/lib/model.tcl``) runs the block measurements above at the corner, writes ``params.spice`` into its run folder, and prints each figure as ``name = number``. The block measurements run at most two simulations at once (``MODEL_JOBS`` sets another count), and the three runs of the whole model run together unless ``MODEL_JOBS`` is set, when they run at most that many at once. From the parameters it then builds the linearised loop and runs an AC analysis on it: the pump as a transconductance on the phase error, the filter, the Verilog-A oscillator and a delay of half a reference period for the sample and hold. ``bw_mhz`` is the -3 dB frequency of the closed loop against its gain at 10 kHz, and ``pm_deg`` is 180 degrees plus the open-loop phase where the open-loop gain falls through one. Both are taken with the pump trim that FINE sets from the measured Kvco (code 4 at 200 MHz/V, one unit a code). ``kd_kvco_rel`` is Kd Kvco at that trim against the same product from ``model/params/typical.spice``.

Last, the bench compiles the RTL and runs a 30 us cold start of the whole model at the corner's parameters and temperature, with rst_n released at 51 ns. ``lock_time_us`` is the time from that release to the last rise of lock, which must stay high to the end of the run. Without such a rise the bench prints a note and no lock time. ``cal_fail`` is the flag at the end of the run. The cold start runs at the same time as the two temperature ramps below, one thread each.

Temperature ramps
-----------------

Each ramp starts from a cold start at one end of the temperature range and then sweeps to the other end in 100 us, -40 to 125 C and 125 to -40 C. The RTL acquires lock in automatic mode on its own, and the drift tracking that follows the ramp is the one that runs after every lock. No register is written.

The mid code starts the ramp at its landing limit, the farthest from centre that acquisition can leave it (half a band step and one count of 25 MHz), on the side that the ramp drives it toward. The model has no counting error, so its acquisition never lands there by itself. The bench therefore shifts the oscillator with the ``shift`` input.

#. From time zero the oscillator at mid 32 in its landing band sits half a band step less one count from 12.8 GHz, which COARSE still resolves to that band. MID then sets the code most of the way to the limit.
#. From 21 us to 51 us, after lock, the shift moves on by two counts. The drift tracking follows it and carries the mid code to the limit, less at most the dead band of the inner window. The shift is slower than tracking can follow (one unit every 2.2 us), which at 22 us it was not at the slow corner.
#. From 54 us to 154 us the temperature ramps through ``tc_hz_k``. The run stops at 156 us.

The total shift is exactly the one that would put the limit code at vtune 0.6 V in the landing band at the start temperature. The landing band, the band step and the mid unit all come from the corner's own parameters. The code is read at the start of the ramp, and the bench fails when it is short of the limit by more than the inner window's half width in mid units, or lies on the wrong side of the centre.

``ramp_lock_drops`` counts the falls of lock after its first rise, and ``ramp_error_ps`` is the peak phase error after that rise. The phase error is the excess phase x from its nearest whole cycle, where the loop settles, divided by 12.8 GHz. Both are the worse of the two ramps. A ramp in which lock never rises fails the bench. The bench prints a note for each ramp with the landing band, the mid code at lock, at the start of the ramp and at its end, the first lock and its own two figures. The ramp runs write their waveforms at 1 ns steps (``.option interp``) to keep the files small.

The verdict was checked once on a copy of the typical parameters of the model bench with ``tc_hz_k`` made ten times larger (-4.17 MHz/K), on the ramp from -40 C. Lock fell 5.1 us into the ramp with vtune at 0.95 V, beyond the outer threshold, and did not return before the end of the run. That ramp gave one drop and a peak phase error of 39.1 ps (half a cycle), so both figures fail their limits.

Lock transient plot
-------------------

``doc/plots/lock_transient.png`` is a 25 us cold start of the model at ``model/params/typical.spice``, drawn as vtune, the mid code and lock against time. It is generated by ``model/plot_lock.py`` (``make plots``, which needs matplotlib and the compiled model of ``make model``) and committed with it.

.. image:: plots/lock_transient.png


Results
-------

The figures below are from the model bench in the CI run of commit 3b85315 (``bash .ci/run`` on a clean clone). The block figures come from schematic simulations and the loop figures from the model. At typical and fast the bench stopped in its first oscillator runs, which last 56 periods from the operating point, because the amplitude loop was still settling (typical 0.938 V then 0.875 V between the two halves of the window, fast 1.063 V then 0.364 V), so it gives no figure there. At slow its block runs passed and it printed the figures below, then reached its 25-minute limit in the ramp runs, so signoff took no figure from it. The figures are given as printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (125 C), printed before the time limit
   * - landing coarse code, band point (GHz)
     - 0, 12.771
   * - mid_unit_mhz, kvco_mhz_v, tc_mhz_k
     - 4.384, 121.92, -1.060
   * - kd_ua_rad (trim 4), trim
     - 3.398, 7
   * - pulse_ps, amp_v, emitter_swing_v
     - 356.8, 0.109, 0.991
   * - r_filter_kohm, c_filter_pf, c_filter2_pf
     - 3.460, 55.01, 2.762
   * - preset_step_mv, preset_settle_ns
     - 9.011, 4200
   * - crossover_mhz, bw_mhz (limit 4 to 8)
     - 2.086, 3.070
   * - pm_deg (limit at least 50), kd_kvco_rel
     - 60.41, 0.728

The landing code at slow is coarse 0, the top band, at 12.771 GHz, so the range at slow sits low since the larger varactor and sampler loads were added. kd_kvco_rel is taken against ``model/params/typical.spice``, which was measured on earlier cells. The lock time and both ramps have no figure at any corner in this run.
