Reference buffer and bias
=========================

Reference buffer
----------------

The 400 MHz reference is received by two inverters (refb, then edge). The falling edge of trk is the sampling edge. trk is driven from edge through one more inverter. trkb is driven from refb through an always-on pass gate and an inverter, so both outputs see three stage delays. A pair of cross-coupled inverters between trk and trkb pulls their crossings together.

The pump pulse and the comparator strobe come from a chain of twelve identical inverters (0.5/1 um, l = 0.14 um) started from refb. The pulse is the NOR of taps 1 and 8, so its width is seven stage delays and tracks the process exactly as the chain does. The strobe is the NOR of tap 11 and refb. It therefore falls with the falling reference, one stage ahead of the rising trk, and the phase monitor is reset before the sampler tracks again.

clk_logic is the Q output of a two-stage Johnson counter of kit flip-flops (sg13g2_dfrbp_1) clocked from refb through its own inverter. The resets are tied to vdd. All four states of a two-bit Johnson counter lie on its cycle, so the counter is self-starting.

ref_ok is an activity detector. Each pump pulse recharges a 0.58 pF cap_cmim (det) through a PMOS, and a 100 kohm rhigh discharges it. A long-channel inverter and a buffer follow. The drop time is set by passive parts, so it varies with the R and C corners only.

The figures in this file are schematic figures from `signoff sim` runs of the named benches, made while the block was designed and before commit 619634f. CI does not rerun these block benches, since no row uses them.

.. list-table:: ref_clock bench (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ts_ps
     - 174
     - 224
     - 143
   * - skew_ps
     - 3.8
     - 3.5
     - 3.7
   * - pulse_ps
     - 255
     - 355
     - 186
   * - pulse_delay_ps
     - 88
     - 130
     - 61
   * - strobe_delay_ps
     - 473
     - 670
     - 340
   * - strobe_after_pulse_ps
     - 130
     - 185
     - 93
   * - strobe_before_track_ps
     - 30
     - 40
     - 22
   * - clk_logic_mhz
     - 100
     - 100
     - 100
   * - ref_ok_drop_ns
     - 48
     - 51
     - 38
   * - i_vdd_ua
     - 235
     - 225
     - 250

The pulse width spans 0.73 to 1.39 of its typical value across the corners. Because Kd is proportional to the pulse width, the pump trim (or the pump's own gm) must absorb this spread. A starved chain biased from vb_pump would narrow it, but it has not been tried.

Bias
----

The PTAT core is a delta-Vbe cell on vcc. QA (Nx=1) and QB (Nx=8) are forced to equal currents by an sg13_hv_pmos mirror, which sets 20 uA through RP. Two sg13_hv_nmos cascodes, biased by a diode stacked on QA, keep the collector of QB near one Vbe, so no npn13G2 sees more than about 0.8 V VCE. Ten copies of the mirror feed 200 uA into a replica tail (Q1, Nx=1, 500 ohm rppd), again cascoded. An sg13_hv_nmos follower closes the loop and drives vb_tail, so the replica collector current is 200 uA whatever the base current of the load. The replica loop is compensated by 0.6 pF on its high-impedance node, and vb_tail has 0.15 pF with a follower pull-down of about 160 uA, which keeps the vb_tail pole well above the loop's crossover. The capacitors were cut from 10.8 pF and 1.35 pF so that vb_tail comes up within a few nanoseconds of a supply ramp, where the larger ones took about 100 ns.

vb_pump comes from a constant-gm (beta multiplier) core on vdd. Its diode is the pump unit itself (sg13_lv_nmos, w=1u l=1u), and four such units with RG set the gm. v_half and v_preset are rppd dividers on vdd with cap_cmim decoupling, so they scale with vdd. v_preset has a 1 kohm Thevenin resistance.

v_amp is the amplitude reference of osc_core. MBG copies the PTAT current into RBG (8.8 kohm) and a diode (QBG, Nx=1), so v_amp is one Vbe plus a PTAT drop, about 0.87 V at typical with the osc_core load, falling about 0.5 mV/K. That slope offsets the PTAT rectification loss of the detector (see the amplitude notes). osc_core loads it with about 5.4 uA. Its decoupling is 0.1 pF, so that it follows the PTAT core within a few nanoseconds of power-up.

Each core has a 1 Mohm rhigh leak from its mirror gate (pg, pgm) to vss. The leak draws about 1 uA through the diode of the mirror at all times. RP and RG are longer than the leak-free values by 10% and 7%, so the currents stay at 200 uA and 10 uA at typical. From a supply ramp the leak alone did not lift the PTAT core out of its zero-current state, so a static start-up was added: RST (50 kohm) pulls st up with the supply, MSU (1 um) then pulls pg down, and MSD turns st off once the cascode carries the core current. The PTAT core starts 4 to 11 ns after the ramp. A wider MSU starts it 1 ns sooner but overshoots the PTAT current by 16% at fast and -40 C.

.. list-table:: bias_op bench (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - vb_tail_v
     - 0.910
     - 0.835
     - 0.944
   * - itail_ua
     - 198.6
     - 193.6
     - 181.8
   * - vb_pump_v
     - 0.507
     - 0.583
     - 0.459
   * - ipump_ua
     - 10.8
     - 11.9
     - 11.0
   * - v_half_v, v_preset_v
     - 0.600
     - 0.570
     - 0.630
   * - v_amp_v
     - 0.866
     - 0.813
     - 0.895
   * - i_vcc_ma
     - 0.490
     - 0.480
     - 0.497
   * - i_vdd_ma
     - 0.337
     - 0.292
     - 0.391
   * - started
     - 1
     - 1
     - 1
   * - preset_ns
     - 590
     - 817
     - 421

These are from run iq-blocks of ``signoff sim`` (bias_op at every corner) on the present schematic, with the start-up and the smaller capacitors. The bench loads vb_tail with 40 tail units and v_amp with the osc_core detector divider, ramps both supplies from zero over 1 us, and reports started = 1 when the tail, pump and v_amp values 5 us later agree with the operating point within 10%, 10% and 2%. preset_ns is the time for vtune to come within 5% of v_preset through a 4 um sg13_lv_nmos switch and the loop filter. It is dominated by the filter's own 3.3 kohm and 50 pF, not by the divider.

Operating point failures
------------------------

The earlier cell had a switched start-up in each core: a weak pull-up, a sense copy of the core current and a pull-down on the mirror gate. At slow and 125 C the operating point of the cell alone failed (gmin and source stepping both failed and the pseudo-transient stopped with "timestep too small" at QA). Any small change to the circuit moved the failure to another corner, which is a Newton path that depends on the start-up switching over, not a missing solution. The leak start-up has no switching element. In an operating-point sweep of the cell alone (three process corners, 13 temperatures from -40 to 125 C, vcc of 2.375, 2.5 and 2.625 V with vdd in proportion) every one of the 117 points converged, and the point that failed before (slow, 125 C) converges.

In the larger decks a second cause remains outside this cell. A sampler whose switch or dummy switch is off leaves its hold node (hp, hn, dp, dn) with no DC path. With such a node the operating point at the slow corner fails in the same way and ngspice names QA, though the trouble is the floating node. With both sampler switches on, the same deck at slow and -40 C converges. The osc_startup bench therefore turns both switches on, and the sampler needs a DC path on its hold and dummy nodes (a high-value resistor to vcm) for the decks that hold it open.

The design failures met on this block are in the design notes.
