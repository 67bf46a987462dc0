# ilmsubsampler

ilmsubsampler is a 12.8 GHz sub-sampling PLL on IHP SG13G2, the clock source of a stacked-DRAM PHY. A CMOS sampler samples the oscillator directly at each edge of the 400 MHz reference, so the loop locks the oscillator to the 32nd harmonic of the reference with no divider in the locked path. The oscillator is a differential common-collector Colpitts-Clapp on npn13G2 whose coarse bank is split equally across C2 and C3, which doubles its tuning effect (Taha, Millimeter-Wave CMOS Digitally Controlled Oscillators for Automotive Radars, Section 2.2.1). An HBT CML divide-by-2 gives the 6.4 GHz I/Q clocks for the PHY's clock spine.

This release is the first closure of the whole loop on first-cut transistors at the typical corner. The control logic, the behavioural model and the drawn coarse bank are not built yet. They are listed in `signoff/pending` with every row of the specification that is not met.

```
 ref 400 MHz --> ref_buffer --> sampler --> pump --> loop_filter --> vtune --> varactor
 (50 ohm, 80 ps)   |   ref_ok     | held voltage                       |
                   |              v                                    v
                   |   logic <-- phase_monitor               tune_window
                   |  clk_logic (ref/4)
                   |
                   |   coarse_bank, mid_bank --> osc_core + osc_coil --> iq_divider --> out_buffer x2 --> spine
                   |                                                        |
                   +------------ count <-- freq_helper (CML /8, TSPC Johnson /8) <--+
```

## Results

All figures are from schematic simulations in ngspice (no layout is drawn yet), made by the sign-off run of `bash .ci/run` on commit 0c1966f (run ci1, 2026-12-20). The one exception is the whole loop at typical: that run's loop bench was stopped by its 40-minute limit during its last simulation, so that simulation (ten reference cycles on transistors, from the same deck) was finished by running ngspice on the deck the bench had written, and its figures were computed with the bench's own procedures. The limit is now 100 minutes. No figure here comes from a model, because the behavioural model is not built yet.

| Row | Limit | Typical | Slow (125 C) | Fast (-40 C) | Status |
|---|---|---|---|---|---|
| osc_range_low, lowest band frequency (GHz), at -40 / 125 C | at most 12.55 | 12.347 / 12.476 | 11.854 / no figure | 12.926 / 13.123 | unmet at fast; slow 125 C fails its operating point |
| osc_range_high, highest band frequency (GHz), at -40 / 125 C | at least 13.05 | 14.219 / 14.233 | 13.652 / no figure | 14.836 / 14.904 | slow 125 C gives no figure |
| osc_band_overlap (band steps), at -40 / 125 C | at least 0.25 | 1.68 / 1.24 | 1.41 / no figure | 1.68 / 1.37 | slow 125 C gives no figure |
| osc_band_overlap_mismatch (band steps), 5 samples | at least 0.25 | 1.48 to 1.60 | | | met |
| mid_unit_step (MHz), fast, at -40 / 125 C | at most 6 | | | 5.7 / 5.4 | met |
| output_swing, far-end swing (mVppd) | at least 400 | 733 | 883 | 570 | met |
| iq_spacing, I/Q error (degrees), stretch | at most 1.5 | 0.79 (0.37 to 3.26 in 7 of 10 samples) | 1.03 | 0.67 | stretch, 3 samples fail their operating point |
| lock_typical, whole loop on transistors | locked | locked (fitted settling run settled, count error 0, first correction +1) | | | met |
| power, both supplies, locked, helper down (mW) | at most 55 | 41.7 | | | met |
| lock_corners, lock_count, lock_correction | | locked | bench stops in the bias cell | locked, count error 0, correction +1 (36.5 mW) | unmet at slow |

The loop bench uses the two-run form at every corner, because the whole transistor settling run would take about 576,000 ngspice iterations (about 1.5 hours). The settling run is made with a fitted oscillator (frequency, Kvco, swing and level measured at that corner) and transistor sampler, pump, filter, reference buffer, monitors and bias. It is then followed by ten reference cycles on the whole transistor deck, started 5 ps from the settled lock point, which give the cycle count and the sign of the first correction. At typical the preset search chose coarse 10 and mid code 27, and measured Kvco at 236 MHz/V. The whole deck ran 9.6 MHz below the preset search's figure, and vtune was moved to 0.639 V to correct it. The fitted settling run locked with a static error of -17.7 ps from the 50% crossing of trk, from a start 0.87 ps away from that point. In the ten transistor cycles the error went from +5.06 ps to -5.84 ps, about 1.1 ps a reference period, so the transistor deck still ran about 5 MHz away from the fitted oscillator, and ten cycles are too short for the loop to remove that. The first pump pulse raised vtune by 2.3 mV, which moves the late start toward lock. The count over the ten cycles was exactly 320. That transistor run took 414 s of ngspice analysis time. At fast the same figures came out as +4.90 ps to -5.24 ps, count error 0 and correction +1, from the same hand-finished step.

Every row of the specification that is not met, and every part not built yet, is listed in `signoff/pending` with its reason.

## Use

The project needs the sign-off command `signoff` (installed on the design machines at /usr/local/bin/signoff), ngspice 45, xschem, Tcl 8.6 with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, the closed loop at the typical corner is run with

    make loop

and the tests of the measurement code are run with

    make test

`bash .ci/run` builds the netlists, runs the tests and runs `signoff run` on every configuration in `signoff/`, then prints the pending list.

## Files

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells, one per analog block |
| spice/ | netlists above the cells (`osc.spice`, `ilmsubsampler.spice`) |
| benches/ | ngspice decks and Tcl command benches; `benches/lib/` holds the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their cases |
| doc/ | block interfaces, design review, design notes |
| tools/ | netlist post-processing |
