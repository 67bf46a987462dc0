CML divider, output buffers and frequency helper
================================================

The I/Q divider is a CML master-slave divide-by-2 of two latches with 1.6 mA tails, clocked from the oscillator emitters through its own cap_cmim coupling with the clock bases biased at about 1.42 V. Its loads hang from a shared 31 ohm rppd, so the outputs sit 0.1 V below vcc. Each output buffer is a 1.4 mA CML stage with emitter followers whose sinks are kicked from the opposite collector through cap_cmim, which keeps the far-end swing up at the slow corner. The frequency helper divides I by 8 in three CML stages, with a dummy on Q that copies both clock pairs of the first stage (master and slave, each with its own tail) behind an identical coupling, so I and Q see loads within 0.22 fF of each other with the helper on and 0.18 fF with it off (helper_div, typical), converts to CMOS and divides by 8 again in a self-correcting TSPC Johnson ring (d0 = ~j3 & (j1 | ~j2)), which leaves any illegal state within five clocks. With pd high every tail is off and johnson[3:0] are held low.

Results
-------

The figures in this file are schematic figures from `signoff sim` runs of the named benches, made while the block was designed and before commit 619634f. CI does not rerun these block benches, since no row uses them.

The figures below come from an earlier form of the iq bench, a deck driven by a 12.8 GHz sine through 50 ohm with a kit-device tail reference, and from helper_div. They are schematic figures. The iq figures of the current bench, which is driven by the oscillator and the bias cell, are in the README. The helper is powered up in the iq figures unless noted.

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
The 10-sample mismatch run of iq and the fast run of helper_div were not made. At slow, -40 C the helper miscounts, because the clock that its CML-to-CMOS converter gives the TSPC ring does not reach the rails there, so the ring misses steps or leaves its table of states.

The design failures met on this block are in the design notes.
