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

The latest `bash .ci/run` ran on a clean clone of commit 1188115, with ../shared beside it and an empty HOME, on 8 cores. It took 92 minutes (5,523 s) and ended `SIGNOFF OPEN`: 23 of 38 rows were met, and every miss is on the pending list. All figures are from schematic simulations in ngspice, or from the behavioural model where the row says model. The model rows and the pump row come from `signoff sim` runs of the model bench on commit 0e4314e (params-typical, params-slow, params-fast, 17, 23 and 19 minutes of wall time side by side), after the pump was rebuilt; the other rows are from that CI run, on the pump before it, and CI has not yet run on the rebuilt pump. The pending list names the run of each miss.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| loop_bandwidth (MHz) | 4 to 8 | 6.095 | 6.613 | 4.867 | model, runs params-* on commit 0e4314e |
| phase_margin (deg) | at least 50 | 63.29 | 63.30 | 60.54 | model, runs params-* on commit 0e4314e |
| lock_time (us) | at most 20 | 18.09 | 18.09 | 17.37 | model, runs params-* on commit 0e4314e |
| ramp_lock_held (drops), ramp_phase_error (ps) | 0, 20 | 0, 2.61 | 0, 3.22 | 0, 2.39 | model, runs params-* on commit 0e4314e |
| kd_ua_rad (transistor walk), pump_trim_law_error_pct (at most 3) | | 6.038, 1.92 | 5.688, 1.49 | 5.829, 1.71 | schematic, runs params-* on commit 0e4314e |
| osc_range_low (GHz), -40 / 125 C | at most 12.55 | 11.760 / 11.740 | 11.345 / 11.322 | 12.288 / 12.272 | schematic, met |
| osc_range_high (GHz) | at least 13.05 | 13.790 / 13.697 | 13.284 / 13.195 | 14.359 / 14.262 | schematic, met |
| osc_band_overlap (band steps) | at least 0.25 | 1.25 / 1.14 | 1.16 / 1.07 | 1.27 / 1.09 | schematic, met |
| osc_band_overlap_mismatch, 5 samples | at least 0.25 | 1.23, 1.19, 1.17, 1.21, 1.22 | | | schematic, met |
| mid_unit_step (MHz) | at most 6 at fast | | | 4.85 / 5.47 | schematic, met |
| osc_vce (V) | at most 2.0 | 2.338 / 2.315 | 2.239 / 2.215 | 2.427 / 2.432 | schematic, pending |
| osc_bc_forward (V) | at most 0.4 | 0.528 / 0.473 | 0.537 / 0.410 | 0.510 / 0.693 | schematic, pending |
| osc_lv_stress (V) | at most 1.32 | 1.487 / 1.425 | 1.498 / 1.353 | 1.479 / 1.647 | schematic, pending |
| output_swing (mVppd), at the far end of the spine load on each pin (100 fF, then 50 ohm into 200 fF, no DC path) | at least 400 | 744.9 | 728.8 | 620.5 | schematic, met |
| iq_spacing, stretch, 10 samples (deg) | at most 1.5 | 0.04 to 2.41 | | | schematic, stretch missed |
| locked | 1 | 1 | 0 | 0 | schematic, slow and fast pending |
| count_error, correction_sign | 0, 1 | 0, 1 | 1, 1 | 0, 1 | schematic, slow count pending |
| settle_gain_factor (0.8 to 1.25 asked) | | 0.473 | 0.522 | 0.374 | schematic, pending |
| whole_deck_offset_mhz (0.5 asked) | | -0.909 | -0.685 | +0.161 | schematic |
| hold_min_v, from the snapshot / from power-up | | -0.090 / -0.171 | -0.095 / -0.314 | -0.080 / -0.079 | schematic |
| kd_trim4_ua_per_rad on the whole deck | | 5.069 | 5.022 | 3.670 | schematic |
| sampler_lv_stress (V) | at most 1.32 | 1.683 | 1.652 | 1.451 | schematic, pending |
| power (mW) | at most 55 | 46.98 | | | schematic, met |
| osc_startup_gain | at least 2 | 1.857 / 1.805 | 1.592 / 1.560 | 2.057 / 1.964 | schematic, pending |

Core-minutes by bench in that run, read from /proc every 3 s for each process of a run folder: osc_bands 289, loop 214 (wall time 45, 46 and 51 minutes at typical, slow and fast, from the bench's own wall_s), model 72 (wall time 12, 19 and 14 minutes), iq 70, logic 1. The monitor did not see the deck benches (sampler_pump, helper_div, preset_dac, ref_clock, osc_tran, monitor_window, bias_op), whose processes carry no run-folder variable; in the CI run of commit 79246e5 they took about 28 core-minutes together. osc_bands and iq print no wall time of their own.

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
