Preset DAC
==========

The preset DAC sets the level to which the pump's preset gate pulls ``vtune`` while ``preset_en`` is high. It is a string of 126 equal rppd units on ``vdd`` with 64 taps, a binary tree of transmission gates that selects one tap, a pmos header that cuts the string current while ``preset_en`` is low, and a small nmos that then holds the top of the string at ``vss``. The string itself drives the loop filter through the tree and the pump's preset gate. No amplifier is used, because the load draws no DC current, and a follower over 0.28 V to 0.94 V on a 1.14 V supply would need a rail-to-rail input whose offset moves with the code and the corner.

Design
------

Every resistor of the string is the same rppd unit (w 16 um, l 1.27 um, about 25 ohm), so the tap ratios do not depend on the contact resistance or the sheet resistance corner. The 63 units between the taps are topped by 31 units and the header and ended at the bottom by 31 units and a half unit made of two units in parallel. The lowest tap sits at a quarter of ``vdd`` and the highest at three quarters, which are the outer thresholds of ``tune_window`` at every supply. The header is an sg13_lv_pmos of w 64 um. It was sized on the fast corner, where it puts the step 0.4% under 10 mV.

While ``preset_en`` is low the header is off and an nmos pull-down (w 4 um, gate on the local ``enable_b``) ties the top of the string to ``vss``, so both ends of the idle string sit on ``vss`` and every tap and tree node has a low-resistance DC path in every code. Without it the transient operating point of the model bench's preset deck at the fast corner (code 30, ``vtune`` held at 0.3 V by ``.ic``) met a zero pivot in the top 31 units at its first Newton step, with ``preset_en`` high or low. Which device term made the pivot vanish was not isolated. With the pull-down, that deck and 54 states of it (three corners, codes 0, 30 and 63, ``vtune`` held at 0.3, 0.6 and 0.9 V, ``preset_en`` high and low) solve without a singular-matrix warning, against two warnings without it. Those 54 states were run on the string of 4 um units and have not been run again.

The tree selects with ``preset[0]`` next to the string and ``preset[5]`` at the output. Each stage is an nmos and pmos pair, since the taps reach from 0.28 V to 0.94 V and a single device loses its overdrive near mid-rail. The width of a stage grows as the inverse square root of its number of switches, which gives the least series resistance for the total gate area:

.. list-table::
   :header-rows: 1

   * - Stage
     - Switches
     - nmos w (um)
     - pmos w (um)
   * - preset[0]
     - 64
     - 36
     - 72
   * - preset[1]
     - 32
     - 48
     - 96
   * - preset[2]
     - 16
     - 72
     - 144
   * - preset[3]
     - 8
     - 96
     - 192
   * - preset[4]
     - 4
     - 144
     - 288
   * - preset[5]
     - 2
     - 192
     - 384

A local inverter (pmos 4 um, nmos 2 um) on each bit gives the complement for the gates. The bit itself drives the other half of the gates, about 3.5 mm of gate width on ``preset[0]``.

The pump's preset gate is a transmission gate of an sg13_lv_nmos (w 32 um, l 0.13 um) and an sg13_lv_pmos (w 128 um), with its own ``preset_en`` inverter at pmos 4 um and nmos 2 um. The nmos alone left ``vtune`` 95 mV short of a 0.9 V preset after 2 us in the first version of the gate.

The path from the string to ``vtune`` was 8 kohm at typical in the earlier cell (4 um units, tree at 4 and 8 um, pump gate at 4 and 8 um), and a full-scale preset settled in 2.69 us at slow. The control logic's FINE state waits 0.96 us a level, and at slow it read Kvco low from a level that had not settled. The present path is set by the string (about 0.85 kohm at a mid tap at slow) and by the tree near mid-rail, where both devices of a switch have little overdrive. Operating points of the path at slow with 0 and 10 uA drawn from ``vtune`` (a scratch deck on the cells of run ``preset-slow``) gave 0.92 kohm at code 63, 1.47 kohm at code 30 and 0.82 kohm at code 0, of which the pump's gate is 40 to 130 ohm.

The settling is bounded by the loop filter itself. The series resistor of the filter (3.46 kohm at slow) charges its 55 pF, so a step settles with a time constant of at least 190 ns, and the part of the step that appears on ``vtune`` at once is r/(r + r_filter) of it for a path of r. The model bench's settling time to 1 mV from a 0.26 V step at code 30 stays above 1 us at slow for any path above about 1 kohm. It would reach 0.6 us only with a path of about 0.3 kohm, which a passive string could give only at about 2 mW. FINE reads Kvco after its wait and over a 1.28 us window, so the error that matters is the part of the step that is left at the end of the wait.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - preset[5:0]
     - in
     - code, v_preset = preset_v0 + code * preset_step_v
   * - preset_en
     - in
     - high to power the string (and, in the pump, to close the preset gate)
   * - v_preset
     - out
     - preset level, to the pump
   * - vdd, vss
     - supply
     -

Ratiometric limits
------------------

The levels scale with ``vdd``. Since 63 steps of at most 10 mV span at most 0.63 V, a ladder on a supply that moves 5% either way can not cover 0.30 V to 0.90 V at all three corners with steps of at most 10 mV. The string was therefore set on the window thresholds, which scale in the same way. At the slow corner (1.14 V) the levels reach 0.283 V to 0.848 V, and at the fast corner (1.26 V) 0.314 V to 0.942 V. A ratio ladder would need its lowest tap at most 0.238 of ``vdd`` (0.30 V at 1.26 V) and its highest at least 0.789 of ``vdd`` (0.90 V at 1.14 V), and its step at the fast corner would then be 11.0 mV. Covering the fixed 0.30 V to 0.90 V at every corner needs the string's ends, or its current, from a supply-independent reference, and the cell has no pin for one. With the string's own rppd setting both the reference current and the levels, a reference current of a bandgap kind (a Vbe over one rppd plus a delta Vbe over another) would make the levels a fixed multiple of the bandgap voltage. The span must then hold within 0.61 V to 0.63 V at every corner, which is about 1.6% either way.

Results
-------

The figures are from the preset_dac bench on the schematic, run by the sign-off command one corner at a time. The bench loads the DAC with the pump (core idle) and the loop filter. The levels come from an operating point at every code, and the settling time is that of a full-scale step from code 0 to code 63 until ``vtune`` is within 5 mV of the code 63 level. Two more instances, each with its own pump and filter, put the DAC in the states of the model and loop decks at the start of the transient: enabled at code 30 with ``vtune`` held at 0.3 V, and disabled at code 63 with ``vtune`` held at 0.53 V. An operating point that does not solve voids the run. The idle figures are the worst of codes 0 and 63 with ``preset_en`` low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow (125 C, 1.14 V)
     - Fast (-40 C, 1.26 V)
   * - preset_level_0_v (V)
     - 0.2982
     - 0.2834
     - 0.3138
   * - preset_level_63_v (V)
     - 0.8945
     - 0.8482
     - 0.9415
   * - preset_step_mv, fit (mV)
     - 9.465
     - 8.966
     - 9.962
   * - preset_step_max_mv (mV)
     - 9.468
     - 9.028
     - 9.969
   * - preset_step_min_mv (mV)
     - 9.465
     - 8.949
     - 9.961
   * - preset_inl_mv (mV)
     - 0.0016
     - 0.221
     - 0.0042
   * - preset_settle_ns, full scale (ns)
     - 666
     - 820
     - 537
   * - preset_power_uw, enabled (uW)
     - 454
     - 378
     - 545
   * - preset_off_na, idle (nA)
     - 138
     - 2982
     - 445
   * - preset_off_level_mv, idle (mV)
     - 0.066
     - 1.60
     - 0.197
   * - run
     - ``preset-typical``
     - ``preset-slow``
     - ``preset-fast``

Every step is positive, so the levels are monotonic at every corner. Against the cell of 4 um units the full-scale settling fell from 1990, 2692 and 1458 ns, and the enabled power rose from 114, 95 and 137 uW. The top level fell by 3.7 mV at typical and 3.8 mV at slow with the narrower header, and the bottom level at fast fell by 1.0 mV. The idle current at slow is the junction leakage of the wider switches at 125 C. It leaks from ``vdd`` into the string, which lifts the idle ``v_preset`` to 1.6 mV. The wider preset gate in the pump did not add to the leakage on ``vtune`` with ``preset_en`` low: operating points at slow with ``vtune`` forced to 0.3, 0.6 and 0.9 V drew -5.8, 0.4 and 6.6 nA from it, against 4.5, 7.3 and 9.8 nA with the former gate in the same deck.

The model bench measures its own preset_v0 and preset_step_v from codes 0 and 63, and preset_settle_s at code 30, through the pump's preset gate at the same corner. Its run ``preset-model-slow`` at slow, on these cells with the model bench of the model work, printed the following. The run ``model-slow`` of the model work on the former cells is beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former cells
     - These cells
   * - preset_settle_ns (ns)
     - 4200
     - 1256
   * - kvco_mhz_v (MHz/V)
     - 219.51
     - 227.41
   * - trim
     - 6
     - 4
   * - kd_kvco_rel
     - 1.621
     - 1.044
   * - bw_mhz (MHz)
     - 8.072
     - 6.262
   * - pm_deg (deg)
     - 62.24
     - 63.47
   * - lock_time_us (us)
     - 18.09
     - 18.09
