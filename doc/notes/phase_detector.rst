Phase detector
==============

The phase detector is made of five leaf cells: ``sampler``, ``pump``, ``loop_filter``, ``phase_monitor`` and ``tune_window``. The sampler samples the oscillator emitters directly at each reference edge, so the held differential voltage is 2A sin(phase), where A is the sampled amplitude per side. The pump turns the held voltage into a current pulse of width Tp into ``vtune``, which gives Kd = gm A Tp/Tref, with gm taken as the pump current per volt of one side's held voltage (twice the current per volt of hp-hn).

Sampler
-------

Each emitter drives a cap_cmim coupling capacitor (about 58 fF) onto a sampling node. An sg13_lv_nmos switch (w 5 um, two fingers) connects the sampling node to a 2.4 fF cap_cmim hold capacitor while ``gate_s`` is high, and the sample is taken on the falling edge of ``gate_s``. The hold node also carries about 5 fF of pump and monitor gates and wiring. A dummy switch of the same size, driven by ``gate_d``, connects the same sampling node to a dummy hold capacitor (7.8 fF), which stands in for the hold capacitor, pump gates, monitor gates and wiring. The emitter therefore sees the same load in track and in hold.

The hold and dummy nodes each have a DC path to the common mode through a minimum sg13_lv_nmos with its gate on the common mode, which leaks in subthreshold (gigaohms at typical). A resistor was not used because a 2 Mohm rhigh adds about 30 fF to the node it hangs on, four times the hold capacitor.

The sampling nodes are biased at 0.42 V (0.35 of ``vdd``) from the cell's own rhigh divider on ``vdd`` through 10 kohm rppd resistors, and not at ``v_half``. The sampling node swings below ground at the top of the emitter range while the switch gate sits at ``vdd``, and at 0.35 V the gate of the switch saw about 1.35 V at 0.6 V of emitter swing at the fast corner.

The switch charge lowers the held common mode during hold. That charge is common to both sides and does not reach the pump output.

Switch drivers
~~~~~~~~~~~~~~

``gate_s`` and ``gate_d`` are driven inside the cell from ``trk`` and ``trkb``, each through two inverting stages, so that ``gate_s`` follows ``trk`` and ``gate_d`` follows ``trkb``. The reference buffer then drives 5 um of gate on each clock instead of 10 um of switch.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Purpose
   * - first (``trk_n``, ``trkb_n``)
     - pmos w 4 um, nmos w 1 um
     - fast rise, light load on ``trk``
   * - second, pull-down
     - nmos w 20 um under an nmos cascode w 12 um with its gate on ``vdd``
     - steep fall of the switch gate
   * - second, pull-up
     - pmos w 3 um
     - holds the switch gate at ``vdd`` in track

The switch opens when its gate falls to one threshold above the sampling node, so a sampling node that moves during the gate fall moves the sampling instant with it. For a gate slope S at that point and a sampled slope A omega, the held slope is divided by 1 + A omega/S. At 12.8 GHz the sampling node moves by up to about 30 mV/ps, and the switch opens near the top of the gate edge, where the edge is slowest. With the switch gates on ``trk`` this was the loss of held amplitude at the slow corner, and not the track path. Note that the held amplitude can never exceed about S/omega, whatever the coupling.

The cascode keeps the Miller step of the pull-down's gate off the switch gate. Without it the switch gate rose about 0.1 V above ``vdd`` before each fall at the fast corner. The pull-down is also wide for the load it puts on ``trk_n``, which damps that node's own step when ``trk`` rises.

Pump
----

The pump is a pmos differential pair with an nmos and pmos mirror chain, so that the output is I(hp side) minus I(hn side). The core runs all the time. The two output devices (M8 from ``vdd`` and M6 to ``vss``) have their drains on ``vtune`` at all times, and the pulse switches their sources. While ``pulse`` is low, MS8 and MS6 are open, the source nodes float to the point where M8 and M6 cut off, and no current reaches ``vtune``. While ``pulse`` is high the sources are tied to the rails and the mirror currents flow into ``vtune``. When the held hp-hn is positive, current flows out of ``vtune`` and vtune falls. With Kvco positive, the loop therefore locks on the zero crossing where hp-hn rises with oscillator phase.

The output was switched at the drains before, with the currents steered into a dump node held near 0.6 V by a pair of diodes while ``pulse`` was low. Each pulse then shared about 17 fF of output node charge between the dump node and ``vtune``, which gave a pump offset of +1.94 uA at vtune 0.3 V and -2.12 uA at 0.9 V (typical), about 0.4 rad of static phase error at the window ends. With the switches in the sources, the drain nodes never leave ``vtune``, and what remains is the charge of the two source nodes, which does not depend on ``vtune``. MS6 is driven from ``pulse`` through an always-on pass gate and MS8 from the local inverter, so that both switches move at the same time.

The pair is built from four slices, each a series switch, a tail and a pair, all at the same current density. The base slice is always on, and ``trim[2:0]`` switches in slices of 4, 2 and 1 units, so the gain follows 3 + trim units and code 4 gives 7. A slice is switched off by its series pmos in the tail source, driven from a local inverter of its trim bit. The tails and the reference diode MR are drawn from one finger (w 9 um, l 3 um), five fingers to a unit, and MR has an always-on switch (MRS) at the density of the slice switches, so every tail mirrors the reference at the same source voltage. The tails and the reference diode have their bulks on their own sources.

.. list-table::
   :header-rows: 1

   * - Device
     - Per unit (l)
     - Base, 2.2 units
     - trim[0], trim[1], trim[2]
   * - switch, pmos
     - w 4 um (0.13 um)
     - w 8.8 um, 2 fingers
     - w 4, 8 and 16 um
   * - tail, pmos
     - 5 fingers of w 9 um (3 um)
     - 11 fingers, w 99 um
     - 5, 10 and 20 fingers
   * - each pair device, pmos
     - w 0.32 um (0.13 um)
     - w 0.704 um, 2 fingers
     - w 0.32, 0.64 and 1.28 um

The reference is MU (nmos w 2 um, l 2 um, 2 fingers at ``vb_pump``), MR (32 tail fingers, w 288 um) and MRS (pmos w 28 um, l 0.13 um, 7 fingers, gate on ``vss``). MU draws 13.3, 14.0 and 14.1 uA at typical, slow and fast, and a tail finger carries the current of a reference finger within 1%. The switches drop about 3 mV.

The held common mode moves with the oscillator phase, because the emitters carry a common-mode second harmonic. The pump current must not follow it, or the charge against phase is skewed and Kd falls at the stable zero. Every tail is therefore kept in saturation for hp and hn between 0.15 and 0.45 V at every corner. The tails are wide for a low saturation voltage (0.12, 0.15 and 0.09 V at typical, slow and fast) and 3 um long for a high output resistance. The limit of the stack is the slow corner at 0.45 V, where 0.18 V is left across the tails below a pair source at 0.96 V.

The pair is at the minimum length with 0.6 of the gate area of the 0.2 um pair it replaced, which lowers its gate-source voltage and leaves that room for the tails. Driven in opposite phase at 1 GHz, each hold node sees 3.9, 3.7 and 4.2 fF of pump input at typical, slow and fast, against 6.0 fF with the 0.2 um pair and 4.6 fF for the cell with a single trimmed tail (both at typical).

The gain and total tail current at code 4 against the held common mode are given below, with hp-hn at plus and minus 5 mV. The change is the spread over seven points from 0.15 to 0.45 V against the value at 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.15, 0.3, 0.45 V (uA/V)
     - Change
     - Tail current at 0.15, 0.3, 0.45 V (uA)
     - Change
   * - typical
     - 94.4, 96.8, 97.8
     - 3.5%
     - 12.93, 12.86, 12.74
     - 1.5%
   * - slow (125 C)
     - 81.1, 83.4, 84.0
     - 3.4%
     - 13.62, 13.55, 13.39
     - 1.7%
   * - fast (-40 C)
     - 114.1, 117.2, 118.6
     - 3.8%
     - 13.82, 13.73, 13.61
     - 1.5%

The tail current holds within 2%, against 33%, 51% and 14% for the slices of 1 um tails that ran below saturation. Between 0.2 and 0.45 V the gain holds within 2.6%, and the rest of its change lies below 0.2 V. There the pair drain sits at the diode voltage of M3 and M4, only 0.27 to 0.31 V below the pair source, and the gm of a 0.13 um device still rises with its drain voltage. In a trial with M3 to M6 at 8/0.6 um the change fell under 3%, but the output current took 296 ps to reach half of a step at typical, against 124 ps with the present mirrors in the same trial. The pulse rises 14 to 38 ps after the hold and lasts 187 ps at fast, so the mirrors were kept at 2/0.3 um. At the present current the output reaches half of a step in 170 ps at typical and 148 ps at fast (108 and 90 ps with the 1 um tails).

The base slice is 2.2 units and not 3, because the small-signal gain of the mirror chain falls as its current rises. M5 drives the diode M7, and its output conductance takes a larger share of the current at high codes. With a base of 2.4 units code 0 gave 0.443 of code 4 at slow, against 3/7 (0.429). With 2.2 units the steps stay within 2% of (3 + trim)/7 at every corner.

MS4 and MS7 are always-on copies of MS6 and MS8 in the sources of the diodes M4 and M7. The pulse switches drop a voltage that grows with the current, and without the copies the output mirrors lost between 6% and 21% of their gain from code 0 to code 7 at typical.

While ``preset_en`` is high, a transmission gate (MP, nmos w 16 um, and MPP, pmos w 24 um, both l 0.13 um) ties ``vtune`` to ``v_preset`` from the preset DAC. The nmos alone could not pass levels near 0.9 V. The preset DAC is described in its own note.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (w/l, um)
     - Purpose
   * - M3, M4, M5
     - 2/0.3 nmos
     - mirrors, short for speed
   * - M6
     - 1.5/0.3 nmos
     - hn side output, 3/4 of M4
   * - M7
     - 4/0.3 pmos
     - mirror diode
   * - M8
     - 3/0.3 pmos
     - hp side output, 3/4 of M7
   * - MS4, MS6
     - 2/0.13 and 1.5/0.13 nmos
     - always-on copy, pulse switch
   * - MS7, MS8
     - 4/0.13 and 3/0.13 pmos
     - always-on copy, pulse switch
   * - MIP, MIN
     - 1/0.13 pmos, 0.5/0.13 nmos
     - pulse inverter
   * - MDLP, MDLN
     - 1/0.13 pmos, 0.5/0.13 nmos
     - always-on pass gate, delay of the inverter
   * - MI0P to MI2N
     - 1/0.13 pmos, 0.5/0.13 nmos
     - trim inverters

The output devices M6 and M8 and their pulse switches are drawn at 3/4 of the diodes M4 and M7 and of MS4 and MS7, so every current that reaches ``vtune`` is 3/4 of the current in the diodes. This ratio sets the loop gain. The slices set the gain per code and the common-mode behaviour, and the walk's Kd does not follow the pair's DC gain in proportion: with the outputs at the diodes' width, a pair of 0.52/0.13 um on 14 reference fingers gave 1.87 times the DC gain of the present pair and current but only 1.29 to 1.36 times its Kd (model bench runs r1-* and r2-*, where the loop ran at 11.5, 12.1 and 8.3 MHz and at 8.3, 9.0 and 6.4 MHz at typical, slow and fast). The common-mode table above and the operating points below were taken with the outputs at the diodes' width, so their output currents are 4/3 of the cell's.

The pump draws 52, 51 and 59 uW at code 4 with ``pulse`` high (outputs at the diodes' width). From operating points at ``vtune`` 0.3 and 0.9 V, weighted by the pulse duty, the pump offset changes by 429, 578 and 344 nA over that range at typical, slow and fast with those outputs, and sampler_pump reads 580 and 572 nA at typical and fast on the cell.

The model bench measures the pump's gain at each code (operating points with hp and hn 5 mV either side of 0.3 V, ``pulse`` high, ``vtune`` 0.6 V, bias cell) and Kd with the transistor oscillator driving the sampler and pump. Its runs on this cell at commit 0e4314e (``MODEL_JOBS=2``, the three corners side by side, runs params-typical, params-slow and params-fast, schematic) printed the following. FINE set trim 4 at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow (125 C)
     - Fast (-40 C)
   * - pump_gain_0 to pump_gain_7, against code 4
     - 0.420, 0.573, 0.719, 0.861, 1, 1.137, 1.273, 1.407
     - 0.422, 0.573, 0.719, 0.861, 1, 1.138, 1.274, 1.409
     - 0.422, 0.574, 0.720, 0.861, 1, 1.136, 1.271, 1.404
   * - pump_trim_law_error_pct, against (3 + trim)/7
     - 1.92
     - 1.49
     - 1.71
   * - pump_gm_ua_v, code 4 (uA/V of hp-hn)
     - 71.61
     - 61.65
     - 87.08
   * - kd_ua_rad, kd_sine_ua_rad (uA/rad)
     - 6.038, 4.345
     - 5.688, 3.917
     - 5.829, 3.946
   * - kvco_mhz_v
     - 219.45
     - 228.68
     - 195.43
   * - bw_mhz, pm_deg
     - 6.095, 63.29
     - 6.613, 63.30
     - 4.867, 60.54

The gain at code 4 is 0.61, 0.72 and 0.58 of that of the cell with a single trimmed tail (118, 86 and 151 uA/V in the DC decks), whose gain ran from 0.73 to 1.08 of code 4 over the codes, because its trim changed the current of a pair in moderate inversion and left its width alone.

The walk of the transistor oscillator and the sine run agree on the phase of the stable zero, but the sine run reads a lower Kd. Its 16 samples of 22.5 degrees leave one or two samples on the steep part of the charge curve, which clips about 25 degrees either side of the zero, and its straight-line fit takes in clipped samples. The walk's 4.5 degree samples and cubic fit read the slope at the zero. The cell with a single trimmed tail gave 3.771 uA/rad on the walk against 4.848 from the sines, with 3.371 MHz of bandwidth at fast (run fast2).

Loop filter
-----------

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Value
   * - R1, rppd
     - w 1 um, l 12.5 um
     - 3.3 kohm (260 ohm/sq plus 70 ohm of contacts)
   * - C1, cap_cmim
     - 182.5 um square
     - 50.0 pF (1.5 fF/um2 plus 0.04 fF/um of edge)
   * - C2, cap_cmim
     - 40.8 um square
     - 2.50 pF
   * - vtune wire, cap_cpara
     - 30 um estimated
     - 6 fF

Phase monitor and tune window
-----------------------------

Both cells use StrongARM latches followed by SR latches built from transistors, so every output is a CMOS level held until the next decision. The latches decide on the rising edge of their clock. Inputs near 0.25 V use a pmos input pair (with a local clock inverter), and inputs above 0.6 V use an nmos input pair.

The phase monitor compares hp-hn against the difference of two rppd ladder taps (0.3275 V and 0.1725 V) through a second input pair in each latch. The tap difference is 0.155 V and not 0.175 V, because the input pair compresses at 0.2 V of input and the first cut with 0.175 V across the taps read 0.20 V. Its kickback raises the held common mode by about 0.1 V after ``strobe`` rises, which is after the pump pulse and before the next track phase.

The tune window compares a low-passed copy of ``vtune`` (20 kohm and 1 pF, 20 ns) with taps of a 93.6 kohm rppd ladder on ``vdd``. ``out_lo`` and ``in_lo`` are high below their thresholds, and ``in_hi`` and ``out_hi`` are high above theirs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins (SPICE order)
   * - sampler
     - ep en trk trkb hp hn v_half vdd vss
   * - pump
     - hp hn pulse vtune v_preset preset_en trim[2] trim[1] trim[0] vb_pump vdd vss
   * - preset_dac
     - preset[5] preset[4] preset[3] preset[2] preset[1] preset[0] preset_en v_preset vdd vss
   * - loop_filter
     - vtune vss
   * - phase_monitor
     - hp hn strobe beat_hi beat_lo v_half vdd vss
   * - tune_window
     - vtune clk out_lo in_lo in_hi out_hi vdd vss

Results
-------

The figures of ``sampler_pump`` are schematic figures from ``signoff sim signoff/ilmsubsampler.toml sampler_pump --corner CORNER -j 1`` runs at typical and fast on the sliced pump of commit 0e4314e (runs sp-typical and sp-fast, one core each). The slow column is from the run of the cells before it, with the pump of a single trimmed tail, and is marked where the pump bears on the figure. The ``monitor_window`` figures are from earlier runs, made before commit 619634f on the same monitor and window cells.

``benches/sampler_pump.sp`` takes its clocks from ``ref_buffer``, driven by a 0 to 1.2 V reference from 50 ohm with 80 ps edges, and its ``vb_pump`` and ``v_half`` from the bias cell. The emitters are driven through 50 ohm around 1.24 V, the settled emitter level of the oscillator at typical, at 12.8 GHz plus 400 MHz/32, so the sampled phase advances 2 pi/32 a reference cycle. The phase monitor hangs on the hold nodes, and ``vtune`` is held through 1 ohm, with the pump charge of each cycle taken through a 0 V probe. The deck makes five runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Content
   * - AC at 12.8 GHz, reference held low
     - emitter load in track
   * - 8.5 ns at 0.6 V of emitter swing
     - largest voltage across any terminal pair of each of the 18 lv devices in the sampler over the whole run, and the sampling instant (``gate_s`` at half ``vdd``)
   * - 14 reference cycles at 0.45 V of emitter swing, vtune 0.6 V
     - held amplitude and Kd at the rising zero crossing of hp-hn, where the loop locks
   * - 28 ns with no emitter signal, vtune stepped through 0.3, 0.45, 0.6, 0.75 and 0.9 V
     - pump offset over the second cycle of each level, and the peak-to-peak charge within it
   * - AC at 12.8 GHz, reference held high
     - emitter load in hold, as the change from track

The hold run comes last and starts its operating point from gmin stepping, because the hold nodes float at DC and a plain Newton start failed at the fast corner. The earlier plots are dropped before it, and the deck stops with an error when it finds no load, so that a failed run cannot report the track load a second time.

The start phase of the walk is set from the sampling instant of the stress run, so that the crossing falls near the middle of the walk. The held voltage is read at the middle of each pump pulse, and a_v and kd_ua_per_rad come from a fit against the sine of the phase over the samples within 0.35 rad of the crossing. The deck stops with an error when the crossing is not at least two cycles inside the walk.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow (125 C)
     - Fast (-40 C)
   * - a_v, held amplitude per side (V)
     - 0.298
     - 0.261 (single tail)
     - 0.284
   * - kd_ua_per_rad, trim 4 (uA/rad)
     - 5.786
     - not run
     - 5.025
   * - gm_ms (mS)
     - 0.189
     - not run
     - 0.236
   * - pulse_ps (ps)
     - 256
     - 357
     - 187
   * - pulse_after_hold_ps, pulse rise after ``gate_s`` falls (ps)
     - 22
     - 38
     - 14
   * - pump_offset at vtune 0.3, 0.45, 0.6, 0.75, 0.9 V (nA)
     - 361, 199, 55, -81, -219
     - not run
     - 315, 151, 9, -124, -256
   * - pump_offset_span_na, 0.3 to 0.9 V (nA)
     - 580
     - not run
     - 572
   * - sampler_lv_peak_v, at 0.6 V of emitter swing (V)
     - 1.272
     - 1.208
     - 1.311
   * - emitter_load_ff and track_hold_df_ff (fF)
     - 17.41 and 0.41
     - 16.82 and 0.18 (single tail)
     - 17.51 and 0.72
   * - power_vdd_uw, bias cell, reference buffer, sampler and pump (uW)
     - 862
     - 801 (single tail)
     - 1017

Kd meets its row at typical and fast, and slow was not run on the sliced pump. This Kd comes from sine sources on the emitters, and the loop's own Kd is the model bench's walk of the transistor oscillator (Pump, above), which reads 6.04 and 5.83 uA/rad at typical and fast. The local switch drivers raised the held amplitude by 49% at the slow corner and by 17% at typical, so the spread of a_v over the corners fell from 1.54 to 1.14 (largest over smallest). The held amplitude is still a little below its 0.3 to 0.4 V budget at every corner.

The supply power of the cells on the bench is 862 uW at typical and 1017 uW at fast with the sliced pump. The emitter load fell by about 0.6 fF a side at every corner against the cell with the switch gates on ``trk`` (18.15, 17.35 and 18.23 fF at typical, slow and fast), because the switch gates now sit on a low-impedance driver. The sampling instant moved later by the two driver stages, so the pump pulse now rises 22 ps after ``gate_s`` falls at typical and 14 ps at fast, against 84 and 58 ps before. The hold node is settled by then, since the switch is open well before ``gate_s`` reaches half ``vdd``.

The largest stress at 0.6 V of emitter swing is 1.311 V at the fast corner, from a driver node (``gate_s`` or ``trk_n``) to ground, where the node steps about 50 mV above ``vdd`` (1.26 V) at a clock edge. The margin to 1.32 V is small and will not cover a swing or an edge much larger than the bench's.

The loop bench takes its peak over the whole transistor deck and the whole run, and printed 1.759 V at typical and 1.430 V at fast on the cells before this change. In an oscillator deck with the sampler at typical, the peak came during the oscillator start, when the emitters swing over most of the ``vcc`` range for several nanoseconds before the amplitude loop pulls the swing down. The sampling nodes then leave the rails on both sides, and the switches see far more than ``vdd``. Once settled at 0.45 V a side, the same deck stayed within ``vdd`` plus the clock overshoot. Clamps on the sampling nodes would have to carry several milliamperes at 12.8 GHz and would add their capacitance to the emitters. Thick-oxide (sg13_hv_nmos) switches would stand the start-up swing, but with a gate at ``vdd`` they have almost no overdrive at a 0.42 V sampling node. They would need a gate swing from ``vcc`` through a level shifter (a new ``vcc`` pin on the cell) and several times the width of the present switch for the same resistance, which adds emitter load and slows the gate edge that sets Kd. A start of the amplitude loop from a low tail current would remove the excursion at its cause.

``benches/monitor_window.sp`` ramps the held difference from -0.3 V to 0.3 V over 400 strobes and ``vtune`` from 0.2 V to 1.0 V at 0.4 V/us. The window thresholds are read on the comparator side of the cell's low-pass, so one 100 MHz clock (4 mV) is the resolution.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - fast (-40 C, 1.26 V)
     - target
   * - thr_hi_v
     - 0.185
     - 0.195
     - 0.175
   * - thr_lo_v
     - -0.175
     - -0.183
     - -0.175
   * - win_out_lo_v
     - 0.312
     - 0.327
     - 0.30
   * - win_in_lo_v
     - 0.458
     - 0.484
     - 0.45
   * - win_in_hi_v
     - 0.754
     - 0.790
     - 0.75
   * - win_out_hi_v
     - 0.909
     - 0.958
     - 0.90
   * - monitor_power_uw
     - 56
     - 66
     - 200
   * - window_power_uw
     - 29
     - 34
     - 500

The window taps are fractions of ``vdd``, so at the fast corner they sit 5% higher. The monitor and window benches were not run at the slow corner.

Notes for other blocks
----------------------

- The hold nodes are at about 0.42 V in track and lower in hold, not at ``v_half``. Anything else connected to hp or hn must work at that common mode and must be added to the dummy hold capacitor.
- The emitter load is about 17.5 fF per side at typical, and it changes by 0.53 fF between track and hold.
- ``trk`` and ``trkb`` drive only the first stages of the switch drivers, 5 um of gate each. The sample is taken when ``gate_s`` falls, two gate delays after ``trk``.
- The pump core runs from ``vdd`` all the time, and ``vb_pump`` drives only gates.
- The pump's offset is +0.42 uA at vtune 0.6 V at typical and falls by about 1.1 uA/V as vtune rises. At 0.6 V it shifts the lock point by about 0.07 rad (0.9 ps).
- The strobe must rise after pulse has fallen, because the monitor kickback moves the hold nodes by about 0.1 V.
- ``sampler_pump`` takes its clocks from ``ref_buffer`` and its bias from the bias cell. ``monitor_window`` still uses pulse sources for its strobe and clock.

The design failures met on this block are in the design notes.
