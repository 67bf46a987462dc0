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

The PTAT core is a delta-Vbe cell on vcc. QA (Nx=1) and QB (Nx=8) are forced to equal currents by an sg13_hv_pmos mirror, which sets 20 uA through RP. Two sg13_hv_nmos cascodes, biased by a diode stacked on QA, keep the collector of QB near one Vbe, so no npn13G2 sees more than about 0.8 V VCE. Ten copies of the mirror feed 200 uA into a replica tail (Q1, Nx=1, 500 ohm rppd), again cascoded. An sg13_hv_nmos follower closes the loop and drives vb_tail, so the replica collector current is 200 uA whatever the base current of the load. The replica loop is compensated by 10.8 pF on its high-impedance node.

vb_pump comes from a constant-gm (beta multiplier) core on vdd. Its diode is the pump unit itself (sg13_lv_nmos, w=1u l=1u), and four such units with RG set the gm. v_half, v_preset and v_amp are rppd dividers on vdd with cap_cmim decoupling, so they scale with vdd. v_preset has a 1 kohm Thevenin resistance.

Both cores have a start-up circuit. A weak long-channel PMOS pulls a node up, which turns on an NMOS that pulls the mirror gate low. In the PTAT core a copy of the core current, mirrored into a diode, turns the start-up off. In the constant-gm core vb_pump does.

.. list-table:: bias_op bench (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - vb_tail_v
     - 0.911
     - 0.863
     - 0.938
   * - itail_ua
     - 200.1
     - 230.7
     - 172.3
   * - vb_pump_v
     - 0.502
     - 0.582
     - 0.450
   * - ipump_ua
     - 10.3
     - 11.9
     - 10.1
   * - v_half_v, v_preset_v
     - 0.600
     - 0.570
     - 0.630
   * - v_amp_v
     - 0.500
     - 0.475
     - 0.525
   * - i_vcc_ma
     - 0.287
     - 0.351
     - 0.246
   * - i_vdd_ma
     - 0.362
     - 0.313
     - 0.422
   * - started
     - 1
     - 1
     - 1
   * - preset_ns
     - 590
     - 817
     - 421

At the typical process the tail current is 160, 201 and 271 uA at -40, 27 and 125 C, which is close to PTAT. preset_ns is the time for vtune to come within 5% of v_preset through a 4 um sg13_lv_nmos switch and the loop filter. It is dominated by the filter's own 3.3 kohm and 50 pF, not by the divider.

The design failures met on this block are in the design notes.
