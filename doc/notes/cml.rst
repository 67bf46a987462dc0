CML divider, output buffers and frequency helper
================================================

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - What broke
     - Cause
     - Fix
   * - Far-end swing of the output buffer was 335 mVppd at the slow corner (125 C), below the 400 mV row.
     - The emitter followers were slew-limited. A 1.2 mA sink cannot discharge the 300 fF spine load at 6.4 GHz when the tails run low.
     - Each follower sink base is AC coupled (cap_cmim) from the opposite collector and fed from vb_tail through 2 kohm, so the sink current rises on the falling edge. The buffer tail went from 1.2 to 1.4 mA. The slow corner now gives 466 mVppd.
   * - At the fast corner (-40 C) the divider clock pair saw 0.53 V and the buffer input pair 0.46 V of base-collector forward bias, above the 0.4 V limit.
     - The clock base bias at 1.65 V was too high, and the divider outputs reached vcc while the buffer collectors swung 0.35 V below it.
     - The clock bias was moved to 1.42 V and the coupling capacitor was reduced. The divider loads now hang from a shared 31 ohm rppd, which puts the outputs 0.1 V below vcc, and the divider swing was cut to 0.29 V. The worst case at fast is now 0.39 V on the clock pair and 0.36 V on the tail.
   * - The first illegal start state in helper_div (f0 high) was in fact legal Johnson state 1000, so the recovery case tested nothing.
     - f0 and f2 hold the complements of j0 and j2, because the TSPC flip-flops invert.
     - The .ic was set to f3 = 1, f2 = 1, f1 = 0, f0 = 0, which is state 1001 (five clocks from the ring). The bench prints start_state so that the case can be checked.

Results
-------

Schematic, with the vb_tail stand-in (npn13G2 diode with 500 ohm, fed from vcc through rppd). The helper is powered up in the iq figures unless noted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - iq swing_mvppd
     - 686
     - 466
     - 833
   * - iq iq_error_deg (no mismatch)
     - 0.62
     - 1.13
     - 0.48
   * - iq iq_error_off_deg (helper down)
     - 0.31
     - 0.56
     - 0.20
   * - iq i_vcc_ma, helper down
     - 10.9
     - 8.4
     - 13.3
   * - helper_div f_helper_mhz
     - 100
     -
     -
   * - helper_div states_seen, recovered
     - 8, 1
     -
     -
   * - helper_div i_vcc_ma, pd low and high
     - 3.48, 0.024
     -
     -

The divider loads each oscillator emitter with about 12 fF (peak 12.8 GHz current at 0.5 V), not the 20 fF that was planned.
The 10-sample mismatch run of iq and the slow and fast runs of helper_div were not made.
