# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release adds the control logic with its self-checking bench, the behavioural model with its block measurements, an amplitude loop with a start-up clamp and an error amplifier that keeps its gain at the settled point, local drivers for the sampling switches, a varactor of five isolated slices a side, tuning banks with their bulks on vss or in an isolated well, the preset DAC, and a loop bench whose lock, count and correction verdicts can fail. The amplitude loop now settles to 1% in 10 to 14 ns at every corner and temperature end that osc_tran has run (runs osc-tran-typ, osc-tran-slow and osc-tran-fast of `signoff sim` on the schematic of commit 739b07c, and a scratch run at slow -40 C), the model bench settles each oscillator run from block to block and reaches the slow corner, osc_bands starts its chains from one settled snapshot, and the loop bench's fitted deck finds its operating point at fast. On these cells the whole loop does not yet show lock on transistors within CI's time, a run of the oscillator band bench needs about 95 CPU-minutes against its 15-minute limit (estimated from run bands-typ of `signoff sim` at typical -40 C on the schematic of commit 5eade83, which took 86 CPU-minutes with shorter holds), and the mid bank misses its drift budget. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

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

All figures below are from schematic simulations in ngspice (no layout is drawn yet) and from the behavioural model where the row says model, made by one `bash .ci/run` on a clean clone of commit 1a7a905 with an empty HOME, on 8 cores. That run took 73 minutes of wall time (4,370 s), of which the spec check took 4,206 s, and it ended `SIGNOFF OPEN`: 18 of 38 spec rows were met, every other row was on the pending list, and the logic fault was caught. After that run only the pending list, the documents, the plot and the model parameter files (copied from that run's model bench) were changed. Where a bench stopped at one corner, signoff takes no figure from it, and the table says why.

| Row | Limit | Typical | Slow (125 C) | Fast (-40 C) | Source |
|---|---|---|---|---|---|
| osc_range_low, osc_range_high, osc_band_overlap, mid_unit_step | 12.55 / 13.05 GHz, 0.25 steps, 6 MHz | no figure | no figure | no figure | schematic |
| osc_band_overlap_mismatch, 5 samples | at least 0.25 steps | no figure | | | schematic |
| osc_vce, osc_bc_forward, osc_lv_stress | 2.0, 0.4, 1.32 V | no figure | no figure | no figure | schematic |
| osc_startup_gain, at -40 / 125 C | at least 2 | 2.51 / 2.49 | 2.12 / 2.11 | 2.82 / 2.79 | schematic, met |
| loop_bandwidth (MHz) | 4 to 8 | 4.486 | 7.773 | 4.196 | model, met |
| phase_margin (deg) | at least 50 | 61.98 | 62.49 | 58.78 | model, met |
| lock_time (us) | at most 20 | 18.09 | 18.09 | 17.37 | model, met |
| ramp_lock_held (drops), ramp_phase_error (ps) | 0, 20 | 0, 2.85 | 0, 3.11 | 0, 2.49 | model, met |
| lock_typical, lock_corners | 1 | 0 | 0 | 0 | schematic |
| lock_count (cycles) | at most 0 | 0 | 0 | 0 | schematic, met |
| lock_correction | at least 1 | +1 | -1 | -1 | schematic |
| model_agreement | at most 20% | no figure | no figure | no figure | not built |
| sampler_lv_stress (V) | at most 1.32 | 1.395 | 1.398 | 1.405 | schematic |
| power (mW) | at most 55 | 46.47 | | | schematic, met |
| output_swing (mVppd) | at least 400 | 748.4 | 880.4 | 614.6 | schematic, met |
| iq_spacing, stretch, 10 samples (deg) | at most 1.5 | 0.20 to 1.53 | | | schematic, stretch missed |
| logic_bench, logic_unreachable_case, logic_reset | 0, 1, 0 | 0, 1, 0 | | | RTL in Icarus, met |
| bias_startup | 1 | 1 | 1 | 1 | schematic, met |
| pump_kd (uA/rad) | 4.5 to 6.7 | 6.14 | 5.69 | 4.97 | schematic, met |
| pump_offset_span (nA) | at most 1000 | 675 | 807 | 550 | schematic, met |
| ref_ok_drop (ns) | 10 to 100 | 48.0 | 51.4 | 37.9 | schematic, met |
| helper_recovery | 1 | 1 | 1 | 1 | schematic, met |
| preset_step (mV) | at most 10 | 9.51 | 9.03 | 9.996 | schematic, met |

The model rows are met at every corner. The jitter, spur and flow rows have no bench yet. osc_bands printed no figures in CI, because a run of it needs about 95 CPU-minutes and each of its eleven runs stops at its 15-minute limit. The loop bench caps its settling runs at 20 reference cycles in CI, where the fit runs ask for 164 to 200, so no corner shows lock. At slow and fast the gap between the +e and -e runs closes at a tenth to a quarter of the rate that the fit predicts, and the first correction has the wrong sign there. Each of these is on the pending list with its reason.

Wall time of that run, bench by bench, from each run folder's creation to its last file (runs of one bench overlap, and share the cores with the other benches):

| Bench | Runs | Longest run |
|---|---|---|
| loop | 3 | 52 min (settling runs capped at 20 cycles in CI) |
| model | 3 | 43 min |
| osc_bands | 11 (6 temperature ends, 5 samples) | 15 min, each stopped at its limit, one chain at a time |
| iq | 13 | 7 min |
| sampler_pump | 3 | 7 min |
| helper_div | 3 | 6 min |
| preset_dac | 3 | 4 min |
| ref_clock, osc_startup, bias_op | 12 | 1 min or less |
| logic | 1 | under 1 min |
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
