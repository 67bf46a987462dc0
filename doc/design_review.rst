Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the specification and the plan. Each finding was worked as a concrete case and the plan was changed. A second reading of the plan added two cases (13 and 14). The last column names the test or run that covers each case, and where that belongs to a part that is not built yet, the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Kd 1.05e-5 A/rad with Kvco 200 MHz/V and 3 kohm, 40 pF, 4 pF crosses over at 5.5 MHz, and the closed-loop -3 dB point is 9.4 MHz, above the 8 MHz limit.
     - blocker
     - Crossover 3.6 MHz with Kd 5.6e-6 A/rad and 3.3 kohm, 50 pF, 2.5 pF (C1/C2 = 20). The varactor bias pole is kept above 80 MHz.
     - loop_bandwidth and phase_margin rows of the model bench at every corner (model not built yet, pending)
   * - 2
     - Kvco of 150 to 300 MHz/V and a sampled amplitude of 0.25 to 0.4 V spread Kd Kvco from 0.54 to 1.71 of typical, so the bandwidth runs from 5.3 to 14.8 MHz.
     - major
     - Amplitude loop on the oscillator tails, sliced varactor on staggered bias, constant-gm pump, replica pulse width, pump trim set from the Kvco measured in FINE.
     - model bench prints Kd Kvco against typical at every corner (pending). The loop bench prints the measured Kvco of the preset search at each corner.
   * - 3
     - The emitter sees about 4 fF more in track than in hold, about 20 MHz of frequency modulation at 400 MHz, a spur near -36 dBc.
     - major
     - Antiphase dummy sampler on the same sampling nodes, so the emitter load is the same in track and hold.
     - spur bench adds the track-to-hold load step through df/dC (pending). The sampler cell holds the dummy.
   * - 4
     - Mid-bank units hung on the emitter at 1.0 V with 0.6 V of swing see 1.6 V at typical and 1.73 V at the fast corner.
     - major
     - cap_cmim coupling with rppd gate bias at 0.6 V, as for the varactor.
     - osc_bands prints peak_lv_v at every corner.
   * - 5
     - The coarse search can leave 135 MHz and MID reaches only 64 MHz, so pull-in takes 3 to 18 us and CONFIRM retries push lock past 20 us.
     - blocker
     - COARSE takes the nearest band, MID is a two-sided 6-bit search, FINE counts beats of the held voltage to leave less than 2 MHz.
     - lock_time at every corner and logic bench cases at a band edge and at each MID reach limit (logic and model not built yet, pending)
   * - 6
     - A window edge inside the Gray counter's clock-to-output time reads 8 counts wrong, and a Johnson ring that powers up illegal gives 3 edges in 8 cycles.
     - major
     - Two Gray counters on Johnson states 0 and 4 chosen by the sampled state, a self-correcting ring, illegal windows discarded.
     - helper_div bench started from an illegal Johnson state; logic bench phase sweep (pending)
   * - 7
     - With the mid code 16 units off centre and lock at -40 C, 64 units of 6 MHz run out near 107 C and the outer comparator drops lock.
     - major
     - Each half of the mid span holds the drift, the largest landing offset and a vtune margin at the smallest unit; a status bit flags a code at its end.
     - ramp_lock_held and ramp_phase_error from each temperature end (model not built yet, pending)
   * - 8
     - With clk_logic at ref/4, a synchronised ref_ok never arrives once the reference stops, so lock stays high while vtune floats.
     - major
     - ref_ok clears lock and resets the sequencer without the logic clock; the restart is synchronised when the reference returns.
     - ref_clock bench measures ref_ok falling after the reference stops; logic bench stopped-reference case (pending)
   * - 9
     - A 5 ps error settles in about 0.7 us at the weakest gain, about 450,000 steps, too long for CI with the whole transistor deck.
     - major
     - The loop bench times a probe and uses the two-run form where the whole run would be too long.
     - loop bench prints its form and CPU time at every corner
   * - 10
     - The spine load is 88 ohm at 6.4 GHz, so the buffers need about 20 mW, not 18 mW.
     - minor
     - 20 mW in the budget, follower current checked at the slow corner.
     - output_swing at every corner and the power row
   * - 11
     - About 8 fF of helper input on I alone shifts I by about 3.7 degrees, and the shift moves when the helper powers down.
     - minor
     - A matching dummy input on Q, powered the same way.
     - iq_spacing under mismatch and the iq bench
   * - 12
     - Where C2 is at least C1 the base swings twice the emitter, so a collector-emitter voltage of 1.5 V can forward-bias the base-collector junction by 0.4 V at the peak.
     - minor
     - The oscillator bench prints the peak forward base-collector voltage, kept below 0.4 V.
     - osc_bands prints peak_bc_fwd_v and peak_vce_v
   * - 13
     - FINE counts beats at two preset levels and then sets a preset for less than 2 MHz of error, but the bias cell gives only a fixed 0.6 V and the pump only a switch. On silicon FINE would see the same beat twice and find neither the sign of the error nor Kvco.
     - major
     - A preset DAC cell (rppd ladder, switches and driver) with steps of at most 10 mV; FINE uses two stated levels, and the model takes the cell's simulated levels and settling time.
     - not built yet (preset_dac in the pending list). Until then the loop bench starts vtune from an initial condition computed from the measured tuning curve.
   * - 14
     - Loss of lock with the reference present has no next state. If only the flag drops, drift tracking reads a low vtune as a need for capacitance and walks the mid code to its end, and lock never returns.
     - major
     - In automatic mode loss of lock stops drift tracking and restarts the sequence at START with the helper on. In manual mode the flag drops and nothing else changes, since the codes belong to the registers. In hold mode the flag drops, tracking stays frozen and the sequence restarts at START.
     - logic bench cases for each mode (logic not built yet, pending)
