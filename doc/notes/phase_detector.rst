Phase detector
==============

The phase detector is made of five leaf cells: ``sampler``, ``pump``, ``loop_filter``, ``phase_monitor`` and ``tune_window``. The sampler samples the oscillator emitters directly at each reference edge, so the held differential voltage is 2A sin(phase), where A is the sampled amplitude per side. The pump turns the held voltage into a current pulse of width Tp into ``vtune``, which gives Kd = gm A Tp/Tref, with gm taken as the pump current per volt of one side's held voltage (twice the current per volt of hp-hn).

Sampler
-------

Each emitter drives a cap_cmim coupling capacitor (about 58 fF) onto a sampling node. An sg13_lv_nmos switch (w 4 um, two fingers) connects the sampling node to a 7.3 fF cap_cmim hold capacitor while ``trk`` is high, and the sample is taken on the falling edge of ``trk``. A dummy switch of the same size, clocked by ``trkb``, connects the same sampling node to a dummy hold capacitor (12.6 fF), which stands in for the hold capacitor, pump gates, monitor gates and wiring. The emitter therefore sees the same load in track and in hold.

The sampling nodes are biased at 0.35 V from the cell's own rhigh divider on ``vdd`` through 10 kohm rppd resistors, and not at ``v_half``. An nmos switch at 0.6 V has about 0.1 V of overdrive after body effect, and its track time constant was 14 ps even at 12 um. At 0.35 V the constant is about 7 ps (small signal, at the bias point). The common mode cannot go lower, because the sampling node swings below ground and the switch gate would then see more than 1.32 V from ``trk``. The ``v_half`` pin is kept for the interface and is not connected inside the cell.

The switch charge drops the held common mode by about 0.12 V, so hp and hn sit near 0.23 V during hold. That charge is common to both sides and does not reach the pump output.

Pump
----

The pump is a pmos differential pair (w 2 um, l 0.2 um) with an nmos and pmos mirror chain, so that the output is I(hp side) minus I(hn side). The core runs all the time. While ``pulse`` is low, the two output currents are steered by transmission gates into a dump node held near mid-rail by an nmos and pmos diode pair. While ``pulse`` is high, they are steered into ``vtune``. When the held hp-hn is positive, current flows out of ``vtune`` and vtune falls. With Kvco positive, the loop therefore locks on the zero crossing where hp-hn rises with oscillator phase.

The tail current is taken from a reference branch of sg13_lv_nmos units (w 1 um, l 2 um) at ``vb_pump``. The branch holds three fixed units, and ``trim[2:0]`` adds 4, 2 and 1 units, so code 4 gives 7 units and each code step changes the current by 1/7 of nominal. Because the pair is in moderate inversion, gm changes by a little less than that, roughly 10% a step.

While ``preset_en`` is high, an nmos switch (w 4 um, l 0.3 um) ties ``vtune`` to ``v_preset``. Because v_preset is 0.6 V, the lower terminal is never above 0.6 V, so one nmos is enough over the 0.3 V to 0.9 V range. A DC scratch run at typical gave 1.2 kohm, which settles the filter in about 0.3 us plus the time constant of the bias source. In the same run the output leaked less than 1 nA with pulse and preset_en low, at vtune of 0.3 V and 0.9 V. The preset path is not exercised by the benches.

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
   * - loop_filter
     - vtune vss
   * - phase_monitor
     - hp hn strobe beat_hi beat_lo v_half vdd vss
   * - tune_window
     - vtune clk out_lo in_lo in_hi out_hi vdd vss

Results
-------

The figures in this file are schematic figures from `signoff sim` runs of the named benches, made while the block was designed and before commit 619634f. CI does not rerun these block benches, since no row uses them.

``benches/sampler_pump.sp`` drives the emitters with 0.5 V peak per side at 1.0 V through 50 ohm, at 12.8 GHz plus 400 MHz/64, so the sampled phase walks once around the circle in 64 reference cycles. The reference clocks are pulse sources with 30 ps edges behind 100 ohm (Ts = 150 ps), and the phase monitor is connected to the hold nodes. The held voltage is read during the pump pulse, and the pump charge of each cycle is taken through a 0 V probe into the loop filter. a_v and kd_a_per_rad come from a fit over the samples within 0.3 rad of the zero crossings, and a_fund_v is the fundamental of all 64 samples. The emitter load comes from an AC analysis of two static copies of sampler, pump and monitor, one held in track and one in hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow (125 C)
     - fast (-40 C)
   * - a_v (V)
     - 0.284
     - 0.241
     - 0.305
   * - a_fund_v (V)
     - 0.215
     - 0.241F
     - 0.305F
   * - kd_a_per_rad (A/rad)
     - 5.57e-6
     - 2.92e-6
     - 7.89e-6
   * - gm_ms (mS)
     - 0.196
     - 0.121
     - 0.259
   * - emitter_load_ff (fF)
     - 18.9
     - 17.8
     - 18.8
   * - track_hold_df_ff (fF)
     - 0.48
     - 0.13
     - 0.79
   * - leak_na (nA)
     - -0.10
     - 0.06
     - 0.61
   * - pump_offset_na (nA)
     - -50
     - -178
     - 142
   * - sampler_lv_peak_v (V)
     - 1.26
     - 1.24
     - 1.28
   * - power_vdd_uw, sampler and pump (uW)
     - 194
     - 153
     - 236

Kd is on target at typical but spreads from 0.52 to 1.42 of it between the slow and fast corners, against a trim range of about 0.6 to 1.3. Two causes add up. The bench makes ``vb_pump`` from a fixed 10 uA into a diode, not from the constant-gm bias, so the tail current does not rise at the slow corner. The pump pair is pmos while the ``vb_pump`` reference is nmos, so even a constant-gm ``vb_pump`` would not hold the pair's gm exactly. The sampled amplitude also falls by 15% at the slow corner, because the switch has less overdrive at 1.14 V. The fixes are to measure Kd with the bias cell in the bench, and then either widen the trim (a fourth bit) or reference the pump tail to a pmos constant-gm branch. Until then, Kd Kvco can not be held within 20% at the corners.

The emitter swing was 0.5 V in these runs. At the 0.6 V end of the emitter range the sampling node falls about 0.07 V further, which puts the switch gate at about 1.35 V at the fast corner. The sampler common mode would have to rise to about 0.4 V to cover that.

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

- The hold nodes are at about 0.35 V in track and 0.23 V in hold, not at ``v_half``. Anything else connected to hp or hn must work at that common mode and must be added to the dummy hold capacitor.
- The emitter load is about 19 fF per side, constant within 0.5 fF between track and hold.
- The pump draws about 150 uA from ``vdd`` all the time, and ``vb_pump`` drives only gates.
- The pump's mean output with the phase walking is -50 nA at typical. This shifts the lock point by about 10 mrad and causes no ripple of its own.
- The strobe must rise after pulse has fallen, because the monitor kickback moves the hold nodes by about 0.1 V.
- The benches use pulse sources for trk, trkb, pulse and strobe, and do not include ``ref_buffer``.

The design failures met on this block are in the design notes.
