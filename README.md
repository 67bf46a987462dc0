# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release adds the control logic with its self-checking bench, the behavioural model with its block measurements, a regulated amplitude loop, tuning banks with their bulks on vss or in an isolated well, the preset DAC, and a loop bench whose lock, count and correction verdicts can fail. On these cells the whole loop does not yet show lock on transistors, and the oscillator's swing, range and drift budget miss their rows at some corners. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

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

All figures below are from schematic simulations in ngspice (no layout is drawn yet) and from the behavioural model where the row says model, made by one `bash .ci/run` on a clean clone of commit 63bbe44 with an empty HOME, on 8 cores. That run took 75 minutes of wall time (4,495 s), of which the spec check took 4,447 s. It ended `SIGNOFF FAIL`, because four items that had no pending row failed (output_swing, logic_bench, pump_offset_span and the logic fault); `signoff/pending` now lists them with the figures of that run. After that run only the pending list and the documents were changed. A figure that a bench printed before it stopped is given as printed, and marked as such, but signoff takes no figure from a run that stopped.

| Row | Limit | Typical | Slow (125 C) | Fast (-40 C) | Source |
|---|---|---|---|---|---|
| osc_range_low, osc_range_high, osc_band_overlap | 12.55 / 13.05 GHz, 0.25 steps | no figure at -40 or 125 C | no figure | no figure | schematic |
| osc_band_overlap_mismatch, 5 samples (steps) | at least 0.25 | 0.97 to 0.99 in 3 samples, 2 stop | | | schematic |
| osc_vce, osc_bc_forward, osc_lv_stress (V), mismatch samples at 27 C | 2.0, 0.4, 1.32 | 2.40, 0.93, 2.37 (printed, not judged) | no figure | no figure | schematic |
| osc_startup_gain, at -40 / 125 C | at least 2 | 2.46 / 2.46 | 2.11 / 2.11 | 2.68 / 2.66 | schematic, met |
| loop_bandwidth (MHz) | 4 to 8 | 3.80 | 2.96 (printed before the bench stopped) | no figure | model |
| phase_margin (deg) | at least 50 | 60.4 | 60.0 (printed) | no figure | model |
| lock_time (us) | at most 20 | 18.09 | 17.37 (printed) | no figure | model |
| ramp_lock_held, ramp_phase_error | 0 drops, 20 ps | 0, 5.32 ps | no figure | no figure | model |
| lock_typical, lock_corners, lock_count, lock_correction, power, sampler_lv_stress | | no figure | no figure | no figure | schematic |
| output_swing (mVppd) | at least 400 | 755 | no figure | 621 | schematic |
| iq_spacing, stretch (deg) | at most 1.5 | 0.12, 4 of 10 samples stop | | 0.19 | schematic |
| logic_bench, logic_unreachable_case, logic_reset | 0, 1, 0 | 11 failures, 1, 0 | | | RTL in Icarus |
| bias_startup | 1 | 1 | 1 | 1 | schematic, met |
| pump_kd (uA/rad) | 4.5 to 6.7 | 5.40 | 3.87 (printed before the time limit) | 5.61 | schematic |
| pump_offset_span (nA) | at most 1000 | 707 | no figure (time limit) | 599 | schematic |
| ref_ok_drop (ns) | 10 to 100 | 48.0 | 51.4 | 37.9 | schematic, met |
| helper_recovery | 1 | 1 | 1 | 1 | schematic, met |
| preset_step (mV) | at most 10 | 9.51 | 9.03 | 9.996 | schematic, met |

The jitter, spur and flow rows have no bench yet. The whole loop shows no lock on these cells. The ten-cycle transistor runs at typical and slow found no operating point, and the settling runs would need 311 reference cycles at typical (211 at fast), because Kd Kvco is 0.43 of its planned value (0.65 at fast) with the trim at its top code. The largest single cause is Kvco, about 107 MHz/V at the landing code since the varactor moved into an isolated well, against 200 MHz/V planned. The logic bench passes with a Kvco near 190 MHz/V, and fails 11 of its checks with the parameters of the present cells, where FINE leaves 2.5 MHz at the handoff.

Wall time of that run, bench by bench (runs of one bench overlap):

| Bench | Runs | Longest run |
|---|---|---|
| osc_bands | 11 (6 temperature ends, 5 samples) | about 47 min (slow, -40 C); the 125 C runs stop within a minute |
| loop | 3 | about 41 min (fast) |
| sampler_pump | 3 | 27 to 30 min a corner; slow was stopped by its 30-minute limit |
| model | 3 | 19.6 min (typical, 2,262 s of CPU) |
| iq | 13 | a few minutes each |
| osc_startup, helper_div, ref_clock, bias_op, preset_dac, logic | 19 | under 10 min each |
| logic fault | 1 | 25 s |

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
