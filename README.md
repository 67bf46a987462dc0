# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release starts the oscillator from a supply ramp: the bias cell starts itself, and a hold keeps the amplitude loop's trim fully on until the tail reference flows, so the swing rises from zero. The amplitude loop's error pair is degenerated (9 kohm source resistors), which ends a 290 MHz limit cycle in the top bands at the fast corner. osc_startup prints the start-up gain as Gneg/(Gcoil + Gother) from a per-block split of the power drawn at the coil ends. Every bench that runs the transistor oscillator settles it once a corner and starts its points from a snapshot: osc_bands runs its chains from a root run that starts at the supply ramp, with merged mid units and a pruned reference buffer, reads the stress over every run from the ramp, and removes the trapezoidal integrator's known frequency error, checked at 200 steps a cycle from a finer copy of the root's snapshot; the model bench and the iq bench run their points side by side from one settled run; the loop bench fits its lock point from two phase walks of 0.12 rad a sample after a settled prefix, presets its transistor runs from the prefix's count, and runs its settling pair to a verdict. osc_bands now prints every figure at every corner and sample, and the range rows are met; the model rows are met where the model bench finished; the loop locks at typical. The start-up gain misses 2 by the usual definition, the stress rows miss, the loop misses lock at slow and fast through the sampler's clipping detector, and CI takes more than its 100 minutes. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

```
 ref 400 MHz --> ref_buffer --> sampler --> pump --> loop_filter --> vtune --> varactor
 (50 ohm, 80 ps)   |   ref_ok     | held voltage   ^ preset_dac        |
                   |              v                |                   v
                   |   pll_ctrl <-- phase_monitor  +---- pll_ctrl   tune_window --> pll_ctrl
                   |  clk_logic (ref/4)
                   |
                   |   coarse_bank, mid_bank --> osc_core + osc_coil --> iq_divider --> out_buffer x2 --> spine
                   |                                                        |
                   +------------ count <-- freq_helper (CML /8, TSPC Johnson /8) <--+
```

The control logic `pll_ctrl` (rtl/) runs the start-up sequence, the coarse, mid and fine searches, lock detection and drift tracking. Its registers, modes and start-up states are in doc/registers.rst. The behavioural model (model/, doc/model.rst) is the whole PLL as one ngspice subcircuit, with a phase-domain Verilog-A oscillator, ngspice elements for the sampler, pump and filter, and the RTL inside it through d_cosim. Its parameters are measured from the transistor cells at each corner by the model bench.

## Results

All figures below are from schematic simulations in ngspice (no layout is drawn yet) and from the behavioural model where the row says model. They come from one `bash .ci/run` on a clean clone of commit 79246e5, with ../shared beside it and an empty HOME, on 8 cores, except where a run is named. That run took 108 minutes (6,488 s) and ended `SIGNOFF FAIL`. Its loop bench stopped in its first search deck at typical and slow (the transient operating point under the kick failed with KLU), its iq bench stopped at slow (the root run had not settled at 20 ns), and its model bench did not finish at slow within its 35-minute limit. The search decks now run without KLU, the iq root settles 40 ns and the model bench's limit is 60 minutes. The loop bench at typical and slow was then run alone on commit bc48bc7 (`signoff sim signoff/ilmsubsampler.toml loop --corner typical` and `--corner slow`, runs loop-typical-k and loop-slow-k), and the iq bench at slow on commit 3b6c17a (run iq-slow-40). The pending list names the run of each miss.

| Row | Limit | Typical (-40 / 125 C for the oscillator) | Slow | Fast | Source |
|---|---|---|---|---|---|
| osc_range_low (GHz) | at most 12.55 | 11.760 / 11.740 | 11.345 / 11.322 | 12.288 / 12.272 | schematic, met |
| osc_range_high (GHz) | at least 13.05 | 13.790 / 13.697 | 13.284 / 13.195 | 14.359 / 14.262 | schematic, met |
| osc_band_overlap (band steps) | at least 0.25 | 1.25 / 1.14 | 1.16 / 1.07 | 1.27 / 1.09 | schematic, met |
| osc_band_overlap_mismatch, 5 samples | at least 0.25 | 1.23, 1.19, 1.17, 1.21, 1.22 | | | schematic, met |
| mid_unit_step (MHz) | at most 6 at fast | | | 4.85 / 5.47 | schematic, met |
| osc_vce (V) | at most 2.0 | 2.338 / 2.315 | 2.239 / 2.215 | 2.427 / 2.432 | schematic, pending |
| osc_bc_forward (V) | at most 0.4 | 0.528 / 0.473 | 0.537 / 0.410 | 0.510 / 0.693 | schematic, pending |
| osc_lv_stress (V) | at most 1.32 | 1.487 / 1.425 | 1.498 / 1.353 | 1.479 / 1.647 | schematic, pending |
| osc_startup_gain, Gneg/(Gcoil + Gother) | at least 2 | 1.857 / 1.805 | 1.592 / 1.560 | 2.057 / 1.964 | schematic, pending |
| loop_bandwidth (MHz) | 4 to 8 | 4.770 | no figure (time-out) | 4.059 | model |
| phase_margin (deg) | at least 50 | 62.40 | no figure | 58.31 | model |
| lock_time (us) | at most 20 | 18.09 | no figure | 17.37 | model |
| ramp_lock_held (drops), ramp_phase_error (ps) | 0, 20 | 0, 2.86 | no figure | 0, 2.58 | model |
| lock_typical, lock_corners | 1 | 1 (loop-typical-k) | 0 (loop-slow-k) | 0 | schematic, slow and fast pending |
| lock_count, lock_correction | 0, 1 | 0, 1 (loop-typical-k) | 1, 1 (loop-slow-k) | 0, 1 | schematic, count at slow pending |
| settle_gain_factor (0.8 to 1.25 asked) | | 0.402 | 0.405 | 0.285 | schematic, pending |
| whole_deck_offset_mhz (0.5 asked) | | -0.835 | -0.693 | +0.272 | schematic |
| model_agreement | at most 20% | no figure | no figure | no figure | not built |
| sampler_lv_stress (V) | at most 1.32 | 1.683 (loop-typical-k) | 1.652 (loop-slow-k) | 1.451 | schematic, pending |
| power (mW) | at most 55 | 46.98 (loop-typical-k) | | | schematic, met |
| output_swing (mVppd) | at least 400 | 744.9 | 728.8 (iq-slow-40) | 620.6 | schematic, met |
| iq_spacing, stretch, 10 samples (deg) | at most 1.5 | 0.04 to 2.40 | | | schematic, stretch missed |
| logic_bench, logic_unreachable_case, logic_reset | 0, 1, 0 | 0, 1, 0 | | | RTL in Icarus, met |

The block rows (bias_startup, pump_kd, pump_offset_span, ref_ok_drop, helper_recovery, preset_step) were met at every corner in the same run, and the logic fault was caught. osc_bands printed every figure in all eleven runs, with the frequency check at 200 steps a cycle within -0.11 to -0.36 MHz of the corrected 50-step figure. The stress peaks are read from the supply ramp on, and they exceed their limits during the start of the root runs, where the clamp follower, the core bases and the varactor gates see the supply before the swing settles. The loop locks at typical. At slow one of the ten-cycle transistor runs counts one cycle off, and at fast the settling pair slips a cycle, because the sampler's detector clips and the loop slews through its start offset. The jitter, spur and flow rows have no bench yet. Each miss is on the pending list with its reason.

Core-minutes and wall time by bench in that CI run, read from /proc every 3 s for every process of a run folder (processes shorter than that are undercounted). The loop bench at typical and slow and the iq bench at slow come from the runs named above, which ran beside the CI run from its 69th minute.

| Bench | Runs | Core-minutes | Longest run (wall) |
|---|---|---|---|
| osc_bands | 11 (6 temperature ends, 5 samples) | 412 | 53 min (mismatch sample 2) |
| loop | 3 | 89 at fast; 71 and 69 at typical and slow (loop-typical-k, loop-slow-k) | 55 min (fast) |
| model | 3 | 96 | 35 min (slow, stopped at the limit) |
| iq | 13 | 46, and 8 for slow (iq-slow-40) | 7 min |
| sampler_pump | 3 | 10 | 6 min |
| helper_div | 3 | 8 | 4 min |
| preset_dac | 3 | 7 | 4 min |
| ref_clock, osc_startup, bias_op | 12 | 3 | 1 min or less |
| logic, and the logic fault | 2 | 1 | under 1 min |

## Use

The project needs the sign-off command `signoff` (installed on the design machines at /usr/local/bin/signoff), ngspice 45 with d_cosim, xschem, OpenVAF, Icarus Verilog, Tcl 8.6 with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists of every cell, the compiled oscillator model and the logic for d_cosim |
| `make test` | tests of the measurement code (`tests: N passed, N failed`) |
| `make loop` | the whole-loop bench at the typical corner |
| `make logic` | the logic bench and the reset test |
| `make model-params` | runs the model bench at each corner and writes `model/params/CORNER.spice` |
| `make plots` | the lock transient of the model, `doc/plots/lock_transient.png` (installs matplotlib with pip if it is missing) |
| `bash .ci/run` | builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, then prints the pending list |

## Files

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells, one per analog block |
| spice/ | netlists above the cells (`osc.spice`, `ilmsubsampler.spice`) |
| rtl/ | control logic, SystemVerilog, one module a file |
| tb/ | logic testbench, its analog stand-in and the reset test |
| model/ | behavioural model, its parameter files and their generator |
| benches/ | ngspice decks and Tcl command benches; `benches/lib/` holds the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their cases, and the planted faults in `tests/faults/` |
| doc/ | block interfaces, registers, model, design review, design notes, plots |
| tools/ | netlist post-processing |
