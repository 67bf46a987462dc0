# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release starts the oscillator from a supply ramp: the bias cell starts itself, and a hold keeps the amplitude loop's trim fully on until the tail reference flows, so the swing rises from zero. osc_startup prints the start-up gain as Gneg/(Gcoil + Gother) from a per-block split of the power drawn at the coil ends. Every bench that runs the transistor oscillator settles it once a corner and starts its points from a snapshot: osc_bands runs its chains from a root run that starts at the supply ramp, with merged mid units and a pruned reference buffer, reads the stress over every run from the ramp, and removes the trapezoidal integrator's known frequency error, checked at 200 steps a cycle; the model bench and the iq bench run their points side by side from one settled run; the loop bench fits its lock point from two slow phase walks after a settled prefix and presets its transistor runs from the prefix's count. The preset path was rebuilt so that it settles within FINE's dwell at the slow corner. osc_bands now prints its figures at typical and slow, and the model rows are met at every corner; the start-up gain misses 2 by the usual definition, the swing still overshoots at start-up, the stress rows miss, and the loop bench has no verdict in CI (its fit walks step too coarsely, and the whole deck's operating point fails at fast). Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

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

All figures below are from schematic simulations in ngspice (no layout is drawn yet) and from the behavioural model where the row says model, made by one `bash .ci/run` on a clean clone of commit 4fa2c2d with ../shared beside it and an empty HOME, on 8 cores. That run took 93 minutes of wall time (5,572 s), of which the spec check took 5,492 s. It ended `SIGNOFF FAIL` because two rows, lock_count and power, had no figure and were not on the pending list: the loop bench stopped in its fit. Both were added to the pending list after the run. 15 of 38 spec rows were met, every other failing row was on the pending list, and the logic fault was caught. After that run only the pending list and the documents were changed. Where a bench stopped at one corner, signoff takes no figure from it, and the table says why.

| Row | Limit | Typical (-40 / 125 C for the oscillator) | Slow | Fast | Source |
|---|---|---|---|---|---|
| osc_range_low (GHz) | at most 12.55 | 11.761 / 11.741 | 11.345 / 11.322 | no figure | schematic |
| osc_range_high (GHz) | at least 13.05 | 13.789 / 13.697 | 13.284 / 13.195 | no figure | schematic |
| osc_band_overlap (band steps) | at least 0.25 | 1.25 / 1.14 | 1.15 / 1.09 | no figure | schematic |
| osc_band_overlap_mismatch, 5 samples | at least 0.25 | 1.17, 1.21, 1.22; samples 1 and 2 stopped at 60 min | | | schematic |
| mid_unit_step (MHz) | at most 6 at fast | | | no figure | schematic |
| osc_vce (V) | at most 2.0 | 2.331 / 2.315 | 2.232 / 2.198 | no figure | schematic |
| osc_bc_forward (V) | at most 0.4 | 0.592 / 0.542 | 0.709 / 0.406 | no figure | schematic |
| osc_lv_stress (V) | at most 1.32 | 1.577 / 1.522 | 1.582 / 1.350 | no figure | schematic |
| osc_startup_gain, Gneg/(Gcoil + Gother) | at least 2 | 1.856 / 1.805 | 1.591 / 1.560 | 2.057 / 1.963 | schematic |
| loop_bandwidth (MHz) | 4 to 8 | 4.706 | 6.457 | 4.098 | model, met |
| phase_margin (deg) | at least 50 | 62.32 | 63.38 | 58.45 | model, met |
| lock_time (us) | at most 20 | 18.09 | 18.09 | 17.37 | model, met |
| ramp_lock_held (drops), ramp_phase_error (ps) | 0, 20 | 0, 2.83 | 0, 3.26 | 0, 2.57 | model, met |
| lock_typical, lock_corners, lock_count, lock_correction | 1, 1, 0, 1 | no figure | no figure | no figure | schematic |
| model_agreement | at most 20% | no figure | no figure | no figure | not built |
| sampler_lv_stress (V), power (mW) | 1.32, 55 | no figure | no figure | no figure | schematic |
| output_swing (mVppd) | at least 400 | 745.0 | 728.7 | 620.7 | schematic, met |
| iq_spacing, stretch, 10 samples (deg) | at most 1.5 | 0.04 to 2.40 | | | schematic, stretch missed |
| logic_bench, logic_unreachable_case, logic_reset | 0, 1, 0 | 0, 1, 0 | | | RTL in Icarus, met |
| bias_startup | 1 | 1 | 1 | 1 | schematic, met |
| pump_kd (uA/rad) | 4.5 to 6.7 | 6.14 | 5.69 | 4.97 | schematic, met |
| pump_offset_span (nA) | at most 1000 | 550 to 814 over the corners | | | schematic, met |
| ref_ok_drop (ns) | 10 to 100 | 48.0 | 51.4 | 37.9 | schematic, met |
| helper_recovery | 1 | 1 | 1 | 1 | schematic, met |
| preset_step (mV) | at most 10 | 9.47 | 9.03 | 9.97 | schematic, met |

The model rows are met at every corner, now with the preset path settling within FINE's dwell at slow (1.26 us, trim 4). osc_bands printed every figure at typical and slow. At fast it printed none: at -40 C one point of the mid-step chain moved its swing 2.1% between windows, and at 125 C the top bands ran at 1.0 to 1.5 V differential, where the amplitude loop runs out of trim. Two of the five mismatch samples stopped at the bench's 60-minute limit. The stress peaks are read over the whole run from the supply ramp and exceed their limits, during the start-up overshoot and on the lower band ends. The start-up gain by the usual definition is under 2 at five of six temperature ends, so its earlier figures were a false pass. The loop bench stopped in its fit at typical and slow (its walks step too coarsely to reach 0.35 rad on both sides) and in its prefix's operating point at fast. The jitter, spur and flow rows have no bench yet. Each miss is on the pending list with its reason.

Core-minutes and wall time of that run, bench by bench. CPU time was read from /proc every 3 s for every process of a run folder, so processes shorter than that are undercounted; the wall time is from the first to the last process of a run. The machine also ran about 24 core-minutes of operating-point decks outside CI during that run.

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| osc_bands | 11 (6 temperature ends, 5 samples) | 449 | 60 min (mismatch samples 1 and 2, stopped at the limit) |
| loop | 3 | 85 | 38 min (stopped in the fit) |
| model | 3 | 85 (the bench's own cpu_s sums to 155) | 28 min |
| iq | 13 | 48 | 7 min |
| sampler_pump | 3 | 10 | 6 min |
| helper_div | 3 | 7 | 3 min |
| preset_dac | 3 | 6 | 3 min |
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
