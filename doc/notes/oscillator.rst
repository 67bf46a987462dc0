Oscillator
==========

The oscillator is a differential common-collector Colpitts-Clapp on npn13G2, after the Colpitts-Clapp DCO in Taha, *Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars* (Sections 2.2 and 3.2). Each side is an emitter follower with its base on a coil end. C1 sits from base to emitter, the fixed C2 from emitter to vss and the fixed C3 across the coil. The coarse bank is split equally between the C2 position (ep-en) and the C3 position (bp-bn), as in Section 2.2.1 of the same work. The mid bank and the varactor hang on the emitters through cap_cmim coupling.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Coil
     - 0.6 nH differential, Q 10 at 12.8 GHz, 10 fF per end
     - largest coil in the plan's range, for the most tank resistance per milliampere
   * - Core followers
     - npn13G2 Nx=10
     - base and emitter resistance of Nx=2 cancel most of the negative resistance at C1 = 0.8 pF
   * - C1, C2 fixed, C3
     - 800 fF, 20 fF, 105 fF
     - C1 near three times the total C2, so the emitter swing takes most of the base swing
   * - Tails
     - two npn13G2 Nx=8 a side, each with 58 ohm, 3.2 mA a side at most
     - amplitude loop trims them down from there; Nx stays in the model's range of 1 to 10
   * - Base bias
     - rppd divider at 0.79 vcc with 2 pF decoupling, fed to ct through 500 ohm
     - DC VCE below 1.5 V; the 500 ohm damps the common mode, which would otherwise oscillate near 21 GHz
   * - Coarse unit (LSB)
     - 6.6 fF cap_cmim each side, 2.4 um switch, per position
     - about 120 MHz a step
   * - Mid unit
     - 2.0 fF coupling, sg13_lv_nmos 0.5 um by 0.5 um (rfmode=1), 50 kohm rhigh to v_half
     - about 5 MHz a unit
   * - Varactor
     - four slices, 20 fF coupling, 1 um by 1 um, taps 1.15, 1.00, 0.85, 0.70 V, 10 kohm
     - staggered bias spreads the C-V step across the vtune window

The coarse switch nodes are biased at vdd/2 while off and at about 0.15 V (vlow) while on. A bit that is low leaves its bias node on a 25 kohm divider, and a bit that is high pulls that node to vlow with an sg13_lv_nmos. Every switch node reaches the bias node through its own 20 kohm rppd. The customary vdd pull-up is not used because the off node rides the base swing (about 0.6 V) and would reach about 1.9 V against the grounded gate.

The amplitude loop AC-couples the emitters into a two-transistor peak detector whose DC level is set by a diode, so that its output is close to the emitter peak swing referred to vss. An sg13_hv_pmos pair compares it with v_amp, and the current of the side driven by v_amp is mirrored into the tail reference, where it takes current away from the 200 uA copy of vb_tail. The tail reference node has 1 pF on it, which sets the dominant pole of the loop.

Benches
-------

``benches/osc_tran.sp`` runs 512 cycles at coarse 8, mid code 32 and vtune 0.6 V and takes its figures from the last 64 cycles. ``benches/osc_bands.tcl`` runs every coarse code at mid code 0 with vtune 0.90 V and at mid code 64 with vtune 0.30 V, plus the mid unit step at both ends of the mid range at coarse 0. Its runs are 11 cycles long and count 6 of them.

The emitters carry 35 fF of cap_cmim on each side in both benches, standing for the sampler (15 fF) and the divider clock input (20 fF) until those cells are placed there. The bias is a stand-in made of kit devices (npn13G2 diode with 500 ohm for vb_tail, rppd dividers for v_amp and v_half).

The deck of one band point comes from ``bands::deck`` in ``benches/lib/bands.tcl``, and ``bands::frequency coarse mid vtune`` writes and runs it and returns the frequency in GHz. Other benches can use it after ``bands::configure`` has set the folder, header, netlist, osc.spice path and supplies. The same run leaves swing and peak figures in ``bands::last``.

Results
-------

The figures of osc_bands at every corner are in the README, from the sign-off run named there. Earlier figures, taken with a stand-in bias before the tail and centre-tap changes, are not repeated here.

Open items
----------

* osc_bands loads each emitter with 35 fF of cap_cmim for the sampler and the divider input, not with those cells. The loop bench and the iq bench load the oscillator with the real cells.
* The small-signal loop gain at maximum C2 and minimum gm has not been measured.
* osc_tran needs about 13 s of CPU per 1000 time steps at typical.
