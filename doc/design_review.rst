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
     - loop_bandwidth and phase_margin rows of the model bench at every corner (bandwidth unmet, pending)
   * - 2
     - Kvco of 150 to 300 MHz/V and a sampled amplitude of 0.25 to 0.4 V spread Kd Kvco from 0.54 to 1.71 of typical, so the bandwidth runs from 5.3 to 14.8 MHz.
     - major
     - Amplitude loop on the oscillator tails, sliced varactor on staggered bias, constant-gm pump, replica pulse width, pump trim set from the Kvco measured in FINE.
     - the model bench prints kd_kvco_rel, Kd Kvco against the typical parameter file, at every corner (0.71 at typical and 0.75 at fast on the present cells); the inner-window ends are pending (kvco_window)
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
     - logic bench cases with the target between bands, on a band edge and at each MID reach limit (logic_bench); lock_time at every corner from the model bench
   * - 6
     - A window edge inside the Gray counter's clock-to-output time reads 8 counts wrong, and a Johnson ring that powers up illegal gives 3 edges in 8 cycles.
     - major
     - Two Gray counters on Johnson states 0 and 4 chosen by the sampled state, a self-correcting ring, illegal windows discarded.
     - helper_recovery from an illegal Johnson state, and the logic bench's sweep of the helper clock over its phase at exactly 100 MHz (logic_bench)
   * - 7
     - With the mid code 16 units off centre and lock at -40 C, 64 units of 6 MHz run out near 107 C and the outer comparator drops lock.
     - major
     - Each half of the mid span holds the drift, the largest landing offset and a vtune margin at the smallest unit; a status bit flags a code at its end.
     - ramp_lock_held and ramp_phase_error from each temperature end (ramps pending), and the logic bench's mid code at each end (logic_bench)
   * - 8
     - With clk_logic at ref/4, a synchronised ref_ok never arrives once the reference stops, so lock stays high while vtune floats.
     - major
     - ref_ok clears lock and resets the sequencer without the logic clock; the restart is synchronised when the reference returns.
     - ref_ok_drop from the ref_clock bench, and the logic bench's stopped-reference case (logic_bench)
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
     - preset_step from the preset_dac bench at every corner; the loop bench presets vtune through the cell
   * - 14
     - Loss of lock with the reference present has no next state. If only the flag drops, drift tracking reads a low vtune as a need for capacitance and walks the mid code to its end, and lock never returns.
     - major
     - In automatic mode loss of lock stops drift tracking and restarts the sequence at START with the helper on. In manual mode the flag drops and nothing else changes, since the codes belong to the registers. In hold mode the flag drops, tracking stays frozen and the sequence restarts at START.
     - logic bench cases for automatic, manual and hold modes (logic_bench)

Review of the first loop
------------------------

The first landed loop was read in the same way: the cell netlists, the benches, the measurement code and the sign-off run's decks and logs, with two short runs of the oscillator deck at the slow corner. Findings 24 and 27 are hand estimates. The numbering follows on from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The correction sign came from a predicted error (start error less Kvco times the vtune step), not from the measured errors. At typical the measured error walked from +5.06 ps to -5.84 ps and the bench still printed a correct sign. A right-way overshoot was also called wrong.
     - blocker
     - Two transistor runs from +e and -e about the lock point. The correction has the right sign when the gap between their error sequences shrinks, and a single sequence is judged by sign(e0 - e1) = sign(e0).
     - lock_correction at every corner, and the tests correction-walk and correction-overshoot in tests/lockcheck.test (the loop bench has not yet printed a correction with the present cells, pending)
   * - 16
     - The settling verdict asked only for the last 20 errors to sit within 1 ps of their mean, so a dead pump or a free oscillator within 0.5 MHz passed. The fitted run started at exactly 12.8 GHz and 0.87 ps from its end point.
     - blocker
     - Start from preset codes and vtune with at least 5 ps of phase error and 2 MHz of frequency error, require a start error of at least 0.8 e, run from +e and -e, and require both to reach the same final error within 1 ps.
     - lock_corners, and the tests settling-dead-pump and settling-free-oscillator in tests/lockcheck.test (not locked with the present cells, pending)
   * - 17
     - The fitted oscillator was fitted before the first sample, while the swing still grew, and the transistor deck then ran 5.6 MHz away from it. The fitted deck also dropped the output buffers and every vb_tail load.
     - major
     - Fit frequency, Kvco, swing and level from the whole transistor deck with the reference running, after its first samples. Only the oscillator and the dividers are replaced.
     - the loop bench prints whole_deck_offset_mhz (0.70 MHz at typical on an earlier cell state, target under 0.5 MHz, pending as loop_fit_offset)
   * - 18
     - Lock and power at typical, and lock at fast, were taken from decks run by hand after the bench hit its time limit.
     - major
     - Only what the sign-off run printed is reported, and the README is made from that run's report.
     - README results against the CI report
   * - 19
     - osc_bands counted 6 cycles 0.2 to 0.7 ns after the kick while the swing settles over 5 to 11 ns. At slow, -40 C, coarse 15, mid 64, vtune 0.30 it read 11.847 GHz against 11.718 GHz settled, and a code that never starts still reported a frequency.
     - major
     - Start each point from a settled operating point, count at least 32 cycles after the swing has settled, fail a point whose amplitude moves more than 2% between two windows, and load the emitters with the real sampler and divider input.
     - osc_bands prints the settled amplitude of every point and fails a point that moves more than 2% or does not sustain (tests settled-1 to settled-7 in tests/bands.test)
   * - 20
     - The amplitude loop did not regulate. The error pair never trimmed the tails, and the swing ran from 0.155 V a side (slow, -40 C, maximum C2) to 0.83 V (fast, 125 C).
     - blocker
     - A regulated loop with a replica detector for its reference, a tail pair that turns fully off below target, a loop gain of at least 10 and a placed dominant pole, for about 0.45 V a side.
     - osc_tran prints the swing before and after a 5% vcc step from the circuit's own operating point (0.450 V a side at typical, 0.475 V after the step); a clamp holds the loop integrator near its working point at start-up; the loop gain and the settling at slow, 125 C are pending (amp_loop_gain, amp_settling_slow)
   * - 21
     - The small-signal loop gain at maximum C2, minimum gm and maximum C1 was never measured, and the oscillation at that point sustained at only 0.155 V a side.
     - major
     - A start-up bench with a loop gain of at least 2 at both temperature ends.
     - osc_startup_gain at both temperature ends of every corner; a core with its tails off gives -0.38 in tests/startup.test
   * - 22
     - Half of the 64-unit mid span is about 117 MHz, while drift at fixed codes may need 145 to 165 MHz of half span with the landing offset. No drift figure was computed.
     - major
     - Compute the drift D from the summed temperature coefficients, bias the mid units on flat parts of the C-V curve, and size the bank to hold D, the landing offset and a margin at the smallest unit.
     - D is computed in doc/notes/oscillator.rst (-110 MHz over 165 K at typical, small-signal); the mid bank does not yet hold it (mid_bank_drift_budget), and the model ramps are pending
   * - 23
     - The detector followers sat at 2.3 to 2.6 V collector-emitter DC and the tails reached 2.35 V peak at fast and 125 C, against the model's 2.0 V measured range. The bench printed an average of vcc - v(ep).
     - major
     - Detector collectors off vcc, tails reshaped, and the true peak measured over every npn13G2 of the oscillator.
     - osc_vce and osc_bc_forward from osc_bands over every npn13G2 found in the netlist (pending while the swing is too large)
   * - 24
     - The pump pulse was a chain of minimum inverters (255, 355 and 186 ps at typical, slow and fast), the pump bias diode was not the pump unit, and the trim was set from Kvco alone. Kd Kvco fell to about 0.7 of typical at slow.
     - major (estimate)
     - Pulse width and pump bias from replicas that track, and a trim set from the measured loop gain.
     - pump_kd at every corner from sampler_pump (5.91, 4.12 and 5.49 uA/rad at typical, slow and fast in the sampler's own runs; slow pending) and the model bench kd_kvco_rel
   * - 25
     - The sampling node swung below ground while the switch gate sat at vdd, 1.28 V at fast with 0.5 V of swing and about 1.35 V at 0.6 V.
     - major
     - Raise the sampling common mode or cut the coupling ratio, and measure the peak on the whole transistor deck.
     - sampler_lv_stress on the whole transistor deck (pending) and sampler_lv_peak_v in sampler_pump (1.246, 1.207 and 1.314 V)
   * - 26
     - The helper's dummy on Q loaded Q with 4.9 fF against 7.8 fF on I (helper on), about 1.2 degrees of skew.
     - minor
     - The Q dummy copies both clock pairs of the first stage.
     - helper_div prints the I and Q loads with the helper on and off (0.22 and 0.18 fF apart at typical), and iq_spacing under mismatch
   * - 27
     - Each pulse edge shares about 12 fF between the dump node near 0.6 V and vtune, about 3 ps of static error at the window ends.
     - minor (estimate)
     - Complementary switch drives with matched delay and a dump node that follows vtune.
     - pump_offset_span from sampler_pump at every corner (749, 894 and 615 nA over 0.3 to 0.9 V at typical, slow and fast in the sampler's own runs, against 4058 nA before)
   * - 28
     - Seven deck benches printed figures that no row judged, so the sign-off run skipped them.
     - major
     - A row for each figure that matters, or a make target whose results are recorded.
     - rows bias_startup, pump_kd, pump_offset_span, ref_ok_drop, helper_recovery and preset_step in the project's configuration; standin_loop was removed, since the loop bench covers it; osc_tran and monitor_window still have no row (deck_bench_rows, pending)
   * - 29
     - Every cell was a grid of devices joined by net labels, with no wire and no topology.
     - major
     - Each cell drawn in its circuit's topology, supplies up and signal left to right, with the size notes beside the devices.
     - the new preset_dac cell and the redrawn mid_bank, varactor and coarse_bank are drawn with wires; the other cells are pending (schematic_drawing)
   * - 30
     - The loop bench ran its simulations in series, and CI took 51 minutes at landing and 100 minutes in a clean-clone rerun.
     - major
     - Independent runs in parallel, one thread each, a shorter warm-up and a settling run that stops at its verdict.
     - the loop bench prints cpu_s and wall_s, and the README gives the CI run's wall time (ci_time, pending)
   * - 31
     - A start error of +5.06 ps gave a first pump pulse of 2.36 mV on vtune at typical and 0.18 mV at fast, and vtune swung about 1.4 mV both ways within every pulse.
     - major
     - Find the cause, measure Kd at every corner with the real reference buffer and oscillator, and hold Kd Kvco inside the bandwidth row's window.
     - pump_kd at every corner and the +e and -e transistor runs of the loop bench (pending)

Review of the logic, model and corners landings
-----------------------------------------------

After three landings on the logic, model and corners, the netlists, the benches and the CI figures were read again, osc_startup and the logic bench were rerun, short whole decks were run at slow and fast from the loop bench's own fit deck, the lock-point fit and the count were tried on synthetic runs, and the oscillator, fitted and whole decks were timed side by side. Findings 34, 36, 38 and 39 belong to the sampler, the model's detector and the logic at every corner, and where they are not yet closed the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The loop bench fitted its lock point and Kd from samples 0 to 2 of a run that stopped 3.5 reference periods after the first edge, while the swing was 1.8 to 2.2 times its settled value. A lock-point error of 16.6 and 18.4 ps gives exactly the settling gain factors of 0.235 and 0.093 printed at slow and fast.
     - blocker
     - The fit runs start from the same settled snapshot as the transistor runs and walk the phase over at least +/-0.35 rad with eight or more settled samples, and Kvco comes from settled windows.
     - a test in tests/lockcheck.test that feeds the fit a first sample with a start-up-sized extra charge, and tests of walks of 0.12 and 0.18 rad a sample (walk-fit-off-centre, walk-fit-coarse-step); the fit printed its lock point and Kd at fast in the CI run of commit 79246e5 and at typical and slow in runs loop-typical-k and loop-slow-k, and settle_gain_factor reads 0.402 / 0.405 / 0.285 there (loop_fit_settling, pending, through the sampler's clipping detector)
   * - 33
     - The transistor runs took their start vtune from the fit's frequency and Kvco, so the settled whole deck ran -5.67, +11.46 and +3.37 MHz off at typical, slow and fast, drifting 2.24 ps a reference period at slow.
     - major
     - The free-running frequency is counted at the end of the settled prefix and the preset is taken from it, as FINE does.
     - transistor_start_offset_mhz of the prefix, +0.632 / +0.010 / -0.137 MHz at typical / slow / fast (runs loop-typical-k, loop-slow-k, the CI run of commit 79246e5), and lock_correction met at every corner; whole_deck_offset_mhz reads -0.835 / -0.693 / +0.272 MHz
   * - 34
     - The sampler's 5 um switch dumps its channel charge onto about 9 fF of hold node with no compensation, so the hold nodes fall below ground during the pump pulse, the detector clips near +/-0.25 V held, and the whole deck's Kd at slow is about 3.0 uA/rad against sampler_pump's 5.69.
     - blocker
     - Compensate the switch charge on the hold side and size the hold capacitance and common mode so that both hold nodes stay above ground over the whole held range.
     - not yet closed: the hold path belongs to the next change of the sampler (sampler_hold, pending)
   * - 35
     - The amplitude loop started at full tail current and settled by slewing, so at slow and 125 C the swing was 0.99 V a side at 2.8 ns and the sampler's lv devices saw 1.467 V during start-up.
     - major
     - A hold keeps the trim fully on until the tail reference flows, and the bias cell starts itself from a supply ramp, so the swing rises from zero. The overshoot and the settling time are not yet within the plan (amp_settling, pending).
     - osc_vce, osc_bc_forward and osc_lv_stress from osc_bands, read over the whole run from the supply ramp (still over their limits in the CI run of commit 79246e5, pending), and settle_ns and overshoot_pct from osc_tran (overshoot 0 to 5.3% except 44% at fast, 125 C, runs amp-tran-*)
   * - 36
     - The model took Kd from ideal sines through 20 ohm, not from the sampler on the oscillator, and met its rows on a loop gain that the transistor deck contradicts.
     - blocker
     - Kd from the deck's own hold path at the settled swing, and the detector's measured curve in the model.
     - not yet closed: model_agreement (pending)
   * - 37
     - The start-up gain was printed as 1 - Re(Ytotal)/Re(Ycoil), which is (Gneg - Gother)/Gcoil. At slow and 125 C it read 2.11 where Gneg/(Gcoil + Gother) is 1.59.
     - major
     - osc_startup prints Gneg/(Gcoil + Gother) from a per-block split of the power drawn at the coil ends. Three recorded attempts (more tail current, a larger C1, fixed capacitance moved from C3 to C2) did not reach 2 at slow and 125 C, so the row is pending, and its earlier figures were a false pass.
     - osc_startup_gain at both temperature ends of every corner (the CI run of commit 4fa2c2d: 1.560 to 2.057, pending), and a hand network with a known answer in tests/startup.test
   * - 38
     - The logic bench ran the typical parameter file alone. With the slow file the preset settled in 4.2 us against FINE's dwell of 0.96 us a level, Kvco was read low and the trim landed at 6.
     - major
     - The preset path settles within FINE's dwell at slow, and the logic bench runs every corner's parameter file.
     - not yet closed for the logic: the preset path now settles in 1.26 us at slow and FINE sets trim 4 there, so the slow bandwidth is 6.457 MHz in the CI run of commit 4fa2c2d; the logic bench still runs the typical parameter file alone (logic_corners, pending)
   * - 39
     - No circuit fault was entered, and its pending reason said the trim might absorb a quarter-width pump tail, but the trim restores at most 10/7 of the loop gain.
     - major
     - A model bench of about 10 minutes a corner, and the fault entered.
     - not yet closed: the model bench takes 20 to 28 minutes a corner in the CI run of commit 4fa2c2d (model_bench_time, pending), so the fault is not entered (fault_circuit_model, pending, with the corrected reason)
   * - 40
     - The transistor runs start in lock, so an open loop slips a count in ten cycles only if it runs more than about 7 MHz fast or 30 MHz slow.
     - minor
     - The count row is described as catching slips within lock, and the settling verdict as catching a free oscillator.
     - tests in tests/lockcheck.test: a slip fails the count, and a free oscillator a few MHz off fails the settling verdict
   * - 41
     - osc_bands needed about 95 CPU-minutes a run against its 15-minute limit, and the loop bench's settling runs were capped at 20 cycles where 164 were needed.
     - blocker
     - Every transistor bench settles once a corner from the supply ramp, saves a snapshot and runs its points in parallel from it. osc_bands merges the mid units at their end codes and leaves out the reference buffer's idle branches. The loop settling runs go to their verdict.
     - partly closed: in the CI run of commit 79246e5 osc_bands printed every figure in all eleven runs and the loop bench ran to its verdict at fast (typical and slow in runs loop-typical-k and loop-slow-k); CI took 108 minutes with two loop corners stopped early, and a full run needs about 830 core-minutes, so it is over its 100 minutes; each bench's core-minutes are in the README (ci_time, osc_bands_cpu, pending)
   * - 42
     - Trap at 50 steps a cycle reads an oscillator's frequency (omega h)^2/12 low, about 17 MHz at 12.8 GHz.
     - major
     - The known error is removed from every absolute frequency in osc_bands and the model bench, and each osc_bands run measures one point again at 200 steps a cycle.
     - the two corrected figures of every osc_bands run agreed within 0.11 to 0.36 MHz in the CI run of commit 79246e5, the check continuing from a copy of the root's snapshot at a quarter of its step, and known-answer tests in tests/bands.test and tests/model.test
   * - 43
     - Pending reasons quoted runs on cells that had changed since.
     - minor
     - Every reason names the run that it comes from, on the cells that CI runs.
     - signoff/pending after the CI run of commit 79246e5 and the runs named in it
   * - 44
     - The documents named no spine load for output_swing, and the helper's miscount at slow, -40 C was not recorded.
     - minor
     - The load is stated with the out_buffer cell and the README row, and the miscount in the CML notes.
     - corner_crossings (pending)
   * - 45
     - Kd from sine sources and a (trim + 3)/7 law hid a 3.4 MHz loop at fast.
     - major
     - Kd walked on the transistor oscillator, the pump's measured gain per code, a sliced pump with saturated tails.
     - loop_bandwidth, phase_margin, pump_trim_law, every corner
