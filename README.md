# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release adds the control logic with its self-checking bench, the behavioural model with its block measurements, an amplitude loop with a start-up clamp, a varactor of five isolated slices a side, tuning banks with their bulks on vss or in an isolated well, the preset DAC, and a loop bench whose lock, count and correction verdicts can fail. On these cells the whole loop does not yet show lock on transistors, the oscillator benches do not yet reach a settled figure, and the drift budget misses its rows. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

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

All figures below are from schematic simulations in ngspice (no layout is drawn yet) and from the behavioural model where the row says model, made by one `bash .ci/run` on a clean clone of commit 3b85315 with an empty HOME, on 8 cores. That run took 75 minutes of wall time (4,503 s), of which the spec check took 4,287 s, and ended `SIGNOFF OPEN`: 11 of 38 spec rows met, the logic fault caught, and every other row on the pending list. After that run only the pending list and the documents were changed. A figure that a bench printed before it stopped is given as printed, and marked as such, but signoff takes no figure from a run that stopped.

| Row | Limit | Typical | Slow (125 C) | Fast (-40 C) | Source |
|---|---|---|---|---|---|
| osc_range_low, osc_range_high, osc_band_overlap, mid_unit_step | 12.55 / 13.05 GHz, 0.25 steps, 6 MHz | no figure | no figure | no figure | schematic |
| osc_band_overlap_mismatch, 5 samples | at least 0.25 steps | no figure | | | schematic |
| osc_vce, osc_bc_forward, osc_lv_stress | 2.0, 0.4, 1.32 V | no figure | no figure | no figure | schematic |
| osc_startup_gain, at -40 / 125 C | at least 2 | 2.48 / 2.49 | 2.13 / 2.14 | 2.74 / 2.70 | schematic, met |
| loop_bandwidth (MHz) | 4 to 8 | no figure | 3.07 (printed before the time limit) | no figure | model |
| phase_margin (deg) | at least 50 | no figure | 60.4 (printed) | no figure | model |
| lock_time, ramp_lock_held, ramp_phase_error | 20 us, 0 drops, 20 ps | no figure | no figure | no figure | model |
| lock_typical, lock_corners | 1 | 0 | no figure | 0 | schematic |
| lock_count (cycles) | at most 0 | 0 | no figure | -1 | schematic |
| lock_correction | at least 1 | +1 | no figure | -1 | schematic |
| sampler_lv_stress (V) | at most 1.32 | 1.759 | no figure | 1.430 | schematic |
| power (mW) | at most 55 | 48.34 | | | schematic, met |
| output_swing (mVppd) | at least 400 | 747.8 | 881.4 | 611.3 | schematic, met |
| iq_spacing, stretch, 10 samples (deg) | at most 1.5 | 0.16 to 1.29 | | | schematic, met |
| logic_bench, logic_unreachable_case, logic_reset | 0, 1, 0 | 0, 1, 0 | | | RTL in Icarus, met |
| bias_startup | 1 | 1 | 1 | 1 | schematic, met |
| pump_kd (uA/rad) | 4.5 to 6.7 | 5.91 | 4.12 | 5.49 | schematic |
| pump_offset_span (nA) | at most 1000 | 749 | 894 | 615 | schematic, met |
| ref_ok_drop (ns) | 10 to 100 | 48.0 | 51.4 | 37.9 | schematic, met |
| helper_recovery | 1 | 1 | 1 | 1 | schematic, met |
| preset_step (mV) | at most 10 | 9.51 | 9.03 | 9.996 | schematic, met |

The jitter, spur and flow rows have no bench yet. The amplitude loop now regulates near 0.45 V a side at typical, and Kd Kvco in the loop bench is 1.05 of plan at typical (0.79 at fast), so the gain that held the loop back is restored there. Two things keep the oscillator and loop rows from a figure. First, the amplitude loop settles over about 14 ns from a cold start (schematic, typical, -40 C, one continuous run of the CI run's own settling deck, made outside CI) and longer at slow and 125 C, which is longer than the model bench's oscillator runs of 56 periods and the start of the loop bench's transistor runs (the swing drifts 57% over the ten transistor cycles at typical). osc_bands restarts each run from a carried state that leaves out some slow nodes, so it repeats the same excursion in every restart and never reads settled. Second, settling the loop to 1 ps from +e and -e needs about 116 reference cycles at typical, far more than CI can run on the fitted deck. At slow the bands now sit low (coarse 0 at 12.77 GHz at mid code 32), and the loop bench's lock point fell outside the tuning window.

Wall time of that run, bench by bench (runs of one bench overlap):

| Bench | Runs | Longest run |
|---|---|---|
| loop | 3 | 41 min |
| osc_bands | 11 (6 temperature ends, 5 samples) | 25 min, each stopped in its settling phase |
| model | 3 | 24 min (slow, stopped by its 25-minute limit in the ramp runs) |
| sampler_pump | 3 | 11 min |
| helper_div | 3 | 9 min |
| iq | 13 | 7 min |
| preset_dac, ref_clock, osc_startup, bias_op, logic | 16 | 4 min or less |
| logic fault | 1 | 38 s |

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
