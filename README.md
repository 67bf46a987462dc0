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

RESULTS_TABLE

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
