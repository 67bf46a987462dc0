Preset DAC
==========

The preset DAC sets the level to which the pump's preset gate pulls ``vtune`` while ``preset_en`` is high. It is a string of 126 equal rppd units on ``vdd`` with 64 taps, a binary tree of transmission gates that selects one tap, a pmos header that cuts the string current while ``preset_en`` is low, and a small nmos that then holds the top of the string at ``vss``. The string itself drives the loop filter through the tree and the pump's preset gate. No amplifier is used, because the load draws no DC current and the filter settles through the string's own resistance.

Design
------

Every resistor of the string is the same rppd unit (w 4 um, l 1.27 um, about 100 ohm), so the tap ratios do not depend on the contact resistance or the sheet resistance corner. The 63 units between the taps are topped by 31 units and the header and ended at the bottom by 31 units and a half unit made of two units in parallel. The lowest tap sits at a quarter of ``vdd`` and the highest at three quarters, which are the outer thresholds of ``tune_window`` at every supply. The header (sg13_lv_pmos, w 48 um) adds about 75 ohm at the top. It was sized so that the step at the fast corner stays below 10 mV, at the cost of the top level at typical sitting 1.8 mV below 0.90 V.

While ``preset_en`` is low the header is off and an nmos pull-down (w 1 um, gate on the local ``enable_b``) ties the top of the string to ``vss``, so both ends of the idle string sit on ``vss`` and every tap and tree node has a low-resistance DC path in every code. Without it the transient operating point of the model bench's preset deck at the fast corner (code 30, ``vtune`` held at 0.3 V by ``.ic``) met a zero pivot in the top 31 units at its first Newton step, with ``preset_en`` high or low. Which device term made the pivot vanish was not isolated. With the pull-down, that deck and 54 states of it (three corners, codes 0, 30 and 63, ``vtune`` held at 0.3, 0.6 and 0.9 V, ``preset_en`` high and low) solve without a singular-matrix warning, against two warnings without it. The pull-down carries only the header's leakage while the string is idle and its own leakage while the string is on, which moves no level by more than 0.1 mV.

The tree selects with ``preset[0]`` next to the string and ``preset[5]`` at the output. Each stage is an nmos and pmos pair, since the taps reach from 0.3 V to 0.9 V and a single device loses its overdrive near mid-rail. The first four stages use w 4 um (nmos) and 8 um (pmos), and the last two use twice that, so that the whole path from the string to ``vtune`` is about 8 kohm (from the settling time at typical). A local inverter on each bit gives the complement for the gates.

The pump's preset gate became a transmission gate (an sg13_lv_pmos of w 8 um beside the former nmos) because the nmos alone left ``vtune`` 95 mV short of a 0.9 V preset after 2 us.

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

The levels scale with ``vdd``. Since 63 steps of at most 10 mV span at most 0.63 V, a ladder on a supply that moves 5% either way can not cover 0.30 V to 0.90 V at all three corners with steps of at most 10 mV. The string was therefore set on the window thresholds, which scale in the same way. At the slow corner (1.14 V) the levels reach 0.284 V to 0.852 V, and at the fast corner (1.26 V) 0.315 V to 0.944 V. A ratio ladder would need its lowest tap at most 0.238 of ``vdd`` (0.30 V at 1.26 V) and its highest at least 0.789 of ``vdd`` (0.90 V at 1.14 V), and its step at the fast corner would then be 11.0 mV. Covering the fixed 0.30 V to 0.90 V at every corner needs the string's ends, or its current, from a supply-independent reference, and the cell has no pin for one. With the string's own rppd setting both the reference current and the levels, a reference current of a bandgap kind (a Vbe over one rppd plus a delta Vbe over another) would make the levels a fixed multiple of the bandgap voltage. The span must then hold within 0.61 V to 0.63 V at every corner, which is about 1.6% either way.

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
     - 0.2994
     - 0.2842
     - 0.3148
   * - preset_level_63_v (V)
     - 0.8982
     - 0.8520
     - 0.9445
   * - preset_step_mv, fit (mV)
     - 9.505
     - 9.012
     - 9.994
   * - preset_step_max_mv (mV)
     - 9.505
     - 9.029
     - 9.996
   * - preset_inl_mv (mV)
     - 0.0004
     - 0.086
     - 0.0011
   * - preset_settle_ns, full scale (ns)
     - 1990
     - 2692
     - 1458
   * - preset_power_uw, enabled (uW)
     - 114
     - 95
     - 137
   * - preset_off_na, idle (nA)
     - 10.7
     - 238
     - 34.6
   * - preset_off_level_mv, idle (mV)
     - 0.021
     - 0.52
     - 0.061

The model bench measures its own preset_v0 and preset_step_v from codes 0 and 63, and preset_settle_s at code 30, through the pump's preset gate at the same corner.
