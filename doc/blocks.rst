Block interfaces
================

Every analog block is one xschem leaf cell in ``cells/``. The netlists in ``spice/`` only connect cells. Supplies are ``vcc`` (2.5 V, HBT oscillator and CML), ``vdd`` (1.2 V, CMOS) and ``vss`` (0 V), each 5% either way. Bus pins are written ``name[msb:0]`` in xschem and appear as ``name[7] ... name[0]`` in SPICE.

Bias distribution
-----------------

Bias is distributed as voltages, so that every block builds its own current sources.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
   * - vb_tail
     - Base voltage at which one npn13G2 (Nx=1) with a 500 ohm rppd emitter resistor to vss carries 200 uA, PTAT. A tail of N times 200 uA repeats that branch N times, or uses Nx=N with 500/N ohm.
   * - vb_pump
     - Gate voltage at which one sg13_lv_nmos (w=1u l=1u) carries 10 uA, constant-gm.
   * - v_half
     - 0.6 V reference for the sampler common mode and the mid-bank gate bias, high impedance (fed through rppd).
   * - v_preset
     - vtune preset level for the pump's preset switch, from preset_dac (0.30 to 0.90 V in steps of about 9.5 mV at typical). The bias cell's own 0.6 V output of that name is left unused in the top.
   * - v_amp
     - Amplitude-loop reference for osc_core, a Vbe plus a PTAT drop (about 0.91 V at typical), against which the replica detector sets the target swing.

Cells and pins
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins (SPICE order)
     - Notes
   * - osc_core
     - vcc vss bp bn ep en ct v_amp vb_tail
     - bp/bn bases on the coil ends, ep/en emitters, ct coil centre tap (base bias)
   * - osc_coil
     - bp bn ct vss
     - pi model, Q 10 at 12.8 GHz
   * - coarse_bank
     - bp bn ep en coarse[3:0] vdd vss
     - bit high switches its capacitance in (lower frequency), split equally across C2 (ep-en) and C3 (bp-bn)
   * - mid_bank
     - ep en mid_n[63:0] v_half vdd vss
     - thermometer, a unit whose mid_n is low adds its capacitance (lower frequency)
   * - varactor
     - ep en vtune vdd vss
     - frequency rises with vtune, about 200 MHz/V
   * - sampler
     - ep en trk trkb hp hn v_half vdd vss
     - tracks while trk is high, holds on its falling edge; the dummy tracks on trkb
   * - pump
     - hp hn pulse vtune v_preset preset_en trim[2:0] vb_pump vdd vss
     - transconductor on for the pulse, preset switch to v_preset while preset_en is high
   * - preset_dac
     - preset[5:0] preset_en v_preset vdd vss
     - rppd string with a transmission-gate tree, level 0.30 V plus about 9.5 mV a code at typical, off while preset_en is low
   * - loop_filter
     - vtune vss
     - 3.3 kohm and 50 pF in series, 2.5 pF across
   * - ref_buffer
     - ref trk trkb pulse strobe clk_logic ref_ok vdd vss
     - see the timing table
   * - phase_monitor
     - hp hn strobe beat_hi beat_lo v_half vdd vss
     - beat_hi when hp-hn exceeds half the sampled amplitude, beat_lo below minus half
   * - tune_window
     - vtune clk out_lo in_lo in_hi out_hi vdd vss
     - comparator outputs, high when vtune is below 0.30 V, below 0.45 V, above 0.75 V, above 0.90 V
   * - iq_divider
     - ep en ip in qp qn vb_tail vcc vss
     - CML master-slave divide-by-2 clocked from the emitters through its own coupling
   * - out_buffer
     - inp inn outp outn vb_tail vcc vss
     - CML buffer with emitter followers. Each output pin drives the spine load of 100 fF at the pin, then 50 ohm into 200 fF, with no DC path.
   * - freq_helper
     - ip in qp qn pd johnson[3:0] vb_tail vcc vdd vss
     - CML divide-by-8 of I, matching dummy input on Q, TSPC Johnson divide-by-8; pd high powers it down, leaving each CML tail a standby current of a few uA from a divider on its bias
   * - bias
     - vb_tail vb_pump v_half v_preset v_amp vcc vdd vss
     - PTAT and constant-gm references with start-up

Reference timing
----------------

Times are counted from the 50% crossing of the rising reference edge at the ref pin (t0), and Ts is the receiver's delay (about 100 to 200 ps).

.. list-table::
   :header-rows: 1

   * - Signal
     - Behaviour
   * - trk
     - low (hold) from t0+Ts for half the reference period, high (track) otherwise
   * - trkb
     - complement of trk, clocks the antiphase dummy sampler
   * - pulse
     - high from about t0+Ts+100 ps for 250 ps
   * - strobe
     - rises about t0+Ts+450 ps, after pulse has fallen, and falls before trk rises
   * - clk_logic
     - ref/4 (100 MHz) from kit flip-flops
   * - ref_ok
     - high while reference edges arrive, low within about 50 ns after they stop
