Simulation of the oscillator bands
==================================

The osc_bands bench measures every coarse band of the oscillator at both ends of the mid bank and the ``vtune`` window, the mid unit steps at the fast corner, and the stress on the oscillator's devices. It runs the transistor oscillator with its real loads: the sampler clocked through the reference buffer from a 50 ohm source with 80 ps edges, and the I/Q divider input on the emitters.

Runs
----

Each corner or mismatch sample is one run of the bench, which starts these ngspice runs, one thread each:

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Content
   * - root
     - power-up
     - settles the oscillator at coarse 8, mid 0, ``vtune`` 0.9 V for 20 reference periods, saves a snapshot 0.25 ns before its windows (``windows.snap``), measures that point and saves a snapshot at its end (``root.snap``)
   * - check
     - ``windows.snap``, at the finer step
     - the root's point again at 200 steps a cycle, over the root's own windows, for the check of the frequency correction
   * - chain1
     - root snapshot
     - the upper band ends (mid 0, ``vtune`` 0.9 V) in reverse Gray order of the coarse code, then the mid unit steps at ``vtune`` 0.6 V (fast corner only)
   * - chain2
     - root snapshot
     - the lower band ends (mid 64, ``vtune`` 0.3 V) in the same order

At most two runs go at once: the root runs alone, chain1 and chain2 start when it ends, and the check starts when the first chain ends. Every step of a chain flips one coarse bit, and the next two windows start after a hold of four to seven reference periods (six after a step in vtune or in many mid units), which grows with the bit's weight because the amplitude loop rings for longer after a larger step. Each point is read from two windows of one reference period each (32 cycles), so both windows count the same sampler kicks. A point fails the bench when either window holds fewer than 16 rising crossings or when its differential amplitude moves more than 2% between the windows.

The stress figures are the largest values, over every run from its first time point, of the collector-emitter and forward base-collector voltages of every npn13G2 in the oscillator and of the voltage between any two terminals of every sg13_lv device in the oscillator's banks and varactor. ngspice computes them from the saved node voltages after each run (``vecmax`` and ``vecmin`` of each terminal pair), so the start-up of the root and every code step of the chains are included.

Power-up starts every run that does not load a snapshot. The supplies and every code source above 0 rise from 0 in 1 ns, and the reference starts after the ramp. The bias cell starts itself, and the swing appears about 15 ns after the ramp at typical, 27 C and at fast, 125 C, and about 22 ns after it at slow, 125 C, where it still grew 2.8% between windows at 27.5 to 32.5 ns. The root therefore settles for 20 reference periods (50 ns) before its windows. With the supplies at 0 the sampler's hold nodes behind their open switches have no DC path, and ngspice stops on a singular matrix at the first time point. The ``rshunt`` option removes that, but a snapshot saved with it crashes ngspice 45 when it is loaded, so the bench puts a 1 Tohm resistor from each hold node to ground instead (a time constant of milliseconds on the hold capacitor).

A snapshot keeps the time step and the stop time of the run that saved it, so the root is written with the stop time of the longest chain and the chains run at the root's step. A snapshot saved with KLU crashes ngspice 45 in the same way, so the runs use the default solver.

Frequency correction
--------------------

Trapezoidal integration at a fixed step h turns a phase advance of wh a step into 2 atan(wh/2), so a frequency read from the run is low by about (wh)^2/12, which is 1.3e-3 (about 17 MHz at 12.8 GHz) at 50 steps a cycle and 8.2e-5 (1.05 MHz) at 200. Every absolute frequency that the bench prints (``fmin_ghz``, ``fmax_ghz``, ``check_ghz``, ``check_fine_ghz``) is the read frequency f passed through the exact inverse, tan(pi f h)/(pi h), and the bench prints the correction at each range end (``fmin_correction_mhz``, ``fmax_correction_mhz``). Overlaps and unit steps are differences of frequencies read at the same step and are left as read.

The inverse is exact only for a sinusoid, so the root point is also measured by the check run at 200 steps a cycle with its own correction. The bench prints both corrected figures and their difference (``check_difference_mhz``), and fails when they are more than 1 MHz apart.

The check continues the root from the snapshot that the root saves 0.25 ns before its windows, and reads the same two windows, so both figures come from the same state of the oscillator and a drift of the frequency between the windows drops out of the difference. A snapshot keeps the step of the run that saved it, so the bench loads a copy (``check.snap``) in which the step is a quarter of the root's. ngspice 45 writes the stop time, the time step and the largest step into a snapshot twice, once for the circuit and once for its transient job, as three doubles in a row, and the copy carries the finer step in both. The bench fails when it finds that triple other than exactly twice. Every point also fails when the largest time step in its windows is more than 5% off the step that its run was written for, so a check that kept the root's step can not pass.

The root stops for that snapshot at the start of the reference's falling edge, where the pulse source already puts a time point. A stop anywhere else adds a time point, after which ngspice restarts its integration with a first-order step. In a trial that stopped at 49.8 ns (``build/signoff/bands-typ-cold``, typical, -40 C, cells of commit 4fa2c2d) the root's waveform left the earlier run's from that time point on, and the root point read 0.8863 V against 0.8862 V at the same frequency (12.69968 GHz as read).

The two forms of the check agree. At typical, -40 C the check from power-up in the CI run of commit 4fa2c2d read 12.71547 GHz at 200 steps a cycle over the windows at 50 to 55 ns, and the check from the snapshot read 12.71537 GHz (``bands-typ-cold``), 0.10 MHz (7.9e-6) apart. The corrected figures at 50 and 200 steps were -0.344 MHz and -0.247 MHz apart in the two runs. The check from the snapshot took 29 s of CPU against 396 s from power-up.

Cost
----

Device evaluation takes most of the time, so the bench removes devices where the result does not change. Each saving was measured on the root circuit of the run at typical, -40 C (``build/signoff/bands-typ-cold``), with the variant made by pointing the ``xmid`` or ``xref`` instance back at the cell's own subcircuit, run by ``ngspice -p`` outside the bench, one thread. The CPU times are from 0 to 4.2 ns, and the frequency and amplitude are read from 2.5 to 4.1 ns, during start-up, where both move fastest.

.. list-table::
   :header-rows: 1

   * - Circuit
     - CPU, 0 to 4.2 ns
     - Frequency change
     - Amplitude change
   * - cells as drawn
     - 26.3 s
     -
     -
   * - mid units merged
     - 20.3 s (0.77)
     - -2.4e-8
     - -0.001%
   * - reference buffer pruned
     - 21.8 s (0.83)
     - -5.9e-6
     - -0.013%
   * - both (the bench)
     - 10.8 s (0.41)
     - -6.2e-6
     - -0.013%

Over the settled windows of the root point (25 to 30 ns), the bench's circuit reads 12.6967282 GHz and 0.876514 V against 12.6966616 GHz and 0.876870 V for the cells as drawn (+5.2e-6 and -0.04%), at 64 s against 187 s of CPU for the 30 ns.

The mid bank is merged by units that carry the same code at every point of the run: every unit at the band ends, and three groups (the first unit, the last unit and the 62 between) at the fast corner, where the unit steps are measured. Every device of the first unit of a group carries its m times the size of the group, and cap_cmim, rppd and sg13_lv_nmos scale exactly with m. A mismatch sample gives every unit its own draw, so the mismatch runs keep every unit.

The reference buffer keeps every device that drives, through a drain or source, a net that the sampler uses (``trk`` and ``trkb``), and the first MOS of every branch that is left out, as the gate load on the net that it hangs on. Without those gate loads the root point moved by +6.5e-5 (0.8 MHz), because ``refb`` then switches faster and the sampler opens earlier.

A mismatch sample costs about twice a corner because it keeps every mid unit. The root deck of typical, 27 C and of mismatch sample 1 (the decks of the CI run of commit 4fa2c2d with their own headers) was run from 0 to 4 ns by ``ngspice -p``, one thread, two at once, with ``rusage all``:

.. list-table::
   :header-rows: 1

   * - Models
     - Mid bank
     - Equations
     - Time points
     - Newton iterations
     - CPU, 0 to 4 ns
   * - typical
     - merged (the corner's deck)
     - 1,661
     - 2,591
     - 6,908
     - 7.27 s
   * - typical
     - every unit
     - 2,921
     - 2,591
     - 6,908
     - 13.49 s (1.86)
   * - sample 1
     - merged
     - 1,661
     - 2,591
     - 6,863
     - 6.77 s (0.93)
   * - sample 1
     - every unit (the sample's deck)
     - 2,921
     - 2,591
     - 6,843
     - 13.68 s (1.88)

The 63 extra units (126 sg13_lv_nmos, 126 rppd and 126 cap_cmim, 20 equations a unit) double the matrix load time. The mismatch models cost nothing by themselves: the kit draws mismatch as instance parameters of the same models (w, l, ``delvto``, ``factuo``), and the time points and Newton iterations are the same. Nothing in the units can be cut exactly while each keeps its own draw.

Holds and settling were read from the waveforms of the CI run of commit 4fa2c2d, with the two windows of each point placed one or more reference periods earlier, as a shorter hold would place them. One period less of hold moves the swing by up to 1.74% (four periods, typical), 5.44% (four, fast, 125 C), 2.19% (five, fast, -40 C) and 1.06% (six, fast, 125 C) between the windows, so none of those holds is cut. The seven-period hold after bit 3 (coarse 12 to 4) moves at most 1.22% with three periods less, but it comes once a chain and would save about 5 ns of about 300. The root's settling could be 15 periods at every corner by the 2% check (0.41% at slow, 125 C, 4.2% with 14), but the frequency of the root point then still drifts by up to 4.1 MHz between its windows (slow, -40 C) against 0.3 MHz with 20 periods, and every chain starts from that state, so the settling stays at 20 periods.

Solver options were not changed. KLU saves about 10% but its snapshot can not be loaded, and tolerances, gear, ``trtol`` and ``interp`` gain nothing on this circuit.

The runs of the bench below were made by ``signoff sim signoff/ilmsubsampler.toml osc_bands --corner CORNER --at temp=T --samples 0 --out build/signoff/FOLDER``, alone on a quiet machine with two ngspice runs at once. The first five ran on the cells of commit 17c0a10, with the start from the operating point and a 20 mV kick between the bases and 10 periods of settling, and shorter holds than the bench now has. The last two ran on the soft-start core and bias cell, from power-up with 12 periods of settling at fast and 20 at slow.

.. list-table::
   :header-rows: 1

   * - Folder
     - Corner
     - Holds (bit on, bit off)
     - Steps a cycle
     - CPU
     - Wall
     - Result
   * - bands-typ-cold
     - typical, -40 C
     - 2 and 1, plus the bit
     - 50
     - 923 s
     - 542 s
     - every point settled
   * - bands-typ-hot
     - typical, 125 C
     - 2 and 1, plus the bit
     - 100
     - 1,273 s
     - 720 s
     - coarse 1 moved 3.7% and 3.0%
   * - bands-typ-hot2
     - typical, 125 C
     - 2 and 2, plus the bit
     - 100
     - 1,405 s
     - 780 s
     - coarse 0 moved 2.8% and 2.2%
   * - bands-typ-hot3
     - typical, 125 C
     - 2 and 3, plus the bit
     - 100
     - 1,473 s
     - 808 s
     - every point settled
   * - bands-fast-hot
     - fast, 125 C
     - 2 and 3, plus the bit
     - 100
     - 1,729 s
     - 913 s
     - coarse 0 moved 3.4%, 3.0% and 2.2%
   * - bands-nc-fast-hot
     - fast, 125 C
     - 2 and 3, plus the bit
     - 50
     - 1,191 s
     - 639 s
     - coarse 7 (lower end) moved 2.4%
   * - bands-nc-slow-hot
     - slow, 125 C
     - 3 and 3, plus the bit
     - 50
     - 1,105 s
     - 689 s
     - coarse 5 (upper end) moved 2.7%
   * - bands-nc-mm1
     - typical, 27 C, mismatch sample 1
     - 4 and 4, plus the bit
     - 50
     - 2,665 s
     - 1,687 s
     - coarse 0, 1, 4 and 6 (upper ends) and 0 and 1 (lower ends) moved 2.0% to 3.9%

The mismatch sample keeps every mid unit, which doubles the cost of its runs. ``signoff sim`` takes no single sample (``--samples`` is 0, or 2 or more), so it was run as ``tclsh benches/osc_bands.tcl`` with the environment that the sign-off command sets for sample 1 (mismatch sections of the kit's models, ``.option seed=1``, ``SIGNOFF_SEED=1``). The holds of four periods and one more for each bit of weight were run only on that sample.

The runs below are on the cells of commit 4fa2c2d, with the check from the root's snapshot, on a machine shared with other runs (load average 5 to 7 on 8 cores) and two ngspice runs of the bench at once. ``bands-typ-cold`` is the trial that stopped the root for its snapshot at 49.8 ns, and the others stop at the reference's falling edge. ``bands-typ`` ran both temperatures of the typical corner one after the other (``--corner typical --samples 0 -j 1``), in 1,364 s of wall time, and ``bands-mm1`` ran as ``tclsh benches/osc_bands.tcl`` with the environment of sample 1, as above.

.. list-table::
   :header-rows: 1

   * - Folder
     - Corner
     - Root
     - Check
     - Chains
     - CPU
     - Wall
   * - bands-typ-cold
     - typical, -40 C
     - 104 s
     - 29 s
     - 523 s and 584 s
     - 1,240 s
     - 701 s
   * - bands-typ
     - typical, -40 C
     - 118 s
     - 35 s
     - 554 s and 620 s
     - 1,328 s
     - 753 s
   * - bands-typ
     - typical, 125 C
     - 91 s
     - 36 s
     - 455 s and 502 s
     - 1,084 s
     - 611 s
   * - bands-slow-hot
     - slow, 125 C
     - 101 s
     - 35 s
     - 463 s and 508 s
     - 1,107 s
     - 626 s
   * - bands-mm1
     - typical, 27 C, mismatch sample 1
     - 187 s
     - 61 s
     - 855 s and 946 s
     - 2,049 s
     - 1,148 s

In the CI run of commit 4fa2c2d, on a more heavily loaded machine, the same runs took 146, 396, 580 and 618 s (1,740 s of CPU) at typical, -40 C, 122, 376, 467 and 475 s (1,439 s) at typical, 125 C, 119, 376, 456 and 472 s (1,422 s) at slow, 125 C, and 267, 774 and 1,017 s for the root, the check and chain1 of sample 1, whose chain2 stopped at the bench's limit. The check now takes 7% to 10% of its former CPU, a run at a corner 75% to 78% of its former CPU, and sample 1 about 60% of the 3,409 to 3,484 s that samples 3 to 5 took. The root, the chains and every figure but those of the check are as before: in ``bands-typ`` and ``bands-slow-hot`` every point and every figure of the CI run reads the same to every printed digit, and so do the 16 points of sample 1 that both runs measured. The trial at typical, -40 C read within 7.8e-7 and 0.1 mV of them, with ``overlap_steps`` at 1.25326 against 1.25323. A sample costs 1.5 to 1.9 times the CPU of a corner.

The corrected figures at 50 and 200 steps a cycle came -0.251 MHz apart at typical, -40 C, -0.071 MHz at typical, 125 C, -0.074 MHz at slow, 125 C and -0.142 MHz in sample 1, against -0.344, -0.410 and -0.344 MHz with the check from power-up. At 125 C the two forms of the check read 12.65818 and 12.65852 GHz (typical) and 12.19262 and 12.19289 GHz (slow) at 200 steps a cycle, 0.34 and 0.27 MHz apart: the check from power-up ran its own start-up at the finer step and reached a slightly different state, whose windows read -0.62 and -0.55 MHz apart, against -0.35 and +0.22 MHz for the check from the snapshot.

On the cells of commit 17c0a10 the root met 'timestep too small' at about 0.6 ns at 125 C, in the start-up overshoot, at 50 steps a cycle. The bench then runs the root and its chains again at 100 steps a cycle, which about doubles the cost of the chains. The soft-start core has not met it.

The amplitude check does not hold the frequency. On the soft-start core at fast, 125 C, points whose swing moved less than 2% read frequencies up to 38 MHz apart between their two windows (coarse 2, lower end), and the figure of such a point is the mean over both windows. Each point's line in the bench's log gives that difference.

Simulation of the loop bench
============================

The loop bench judges lock at each corner from two kinds of run: settling runs on the fitted deck (the transistor cells with the oscillator replaced by a phase-domain model fitted at that corner) and ten reference cycles of the whole transistor deck. Both start from preset codes with a phase error of 5.5 ps either side of the lock point.

Runs
----

.. list-table::
   :header-rows: 1

   * - Phase
     - Deck
     - Runs
     - Content
   * - search
     - oscillator with the blocks on its emitters, ``vtune`` held at 0.6 V
     - two a round, up to four rounds
     - coarse band and mid step, 24 cycles from the operating point
   * - count
     - as the search
     - two
     - Kvco from ``vtune`` at 0.55 and 0.65 V, each run lengthened a reference period at a time until its swing holds
   * - prefix
     - whole deck, preset held
     - one or two, one at a time
     - free-running frequency, swing and buffer latency once the swing holds within 0.5% a period, then a snapshot; a second prefix runs where the count asks for another preset code
   * - coarse walk
     - fitted deck, ``vtune`` held
     - one, beside the first prefix
     - pump charge once round the cycle (17 samples), which places the fit walks
   * - fit
     - whole deck from the snapshot
     - two at once
     - walks of 0.12 rad a sample over 14 samples in opposite directions about the coarse lock point, giving the lock point and Kd
   * - settle
     - fitted deck, preset until handoff
     - two at once
     - from +e and -e until both have met, read every 10 periods after the length that the measured loop needs, and stopped unlocked at one and a half times that length (400 periods at most)
   * - transistor
     - whole deck from the snapshot
     - two, beside the settling pair
     - ten reference periods from +e and -e, for the count and the sign of the correction

LOOP_JOBS sets how many ngspice runs go at once (4 by default, each run one thread). The settling pair counts as two, so with 4 both transistor runs go beside it.

Fitted deck step
----------------

The fitted decks run at 12.5 steps a cycle (6.25 ps). The check was run on the bench's fitted deck of the typical corner (the coarse walk deck of the CI run of commit 4fa2c2d, with the ``vtune`` source removed and the preset released 1.25 ns into the run, as the settling decks do), for 10 ns at 12.5 and at 25 steps a cycle, one thread each:

.. list-table::
   :header-rows: 1

   * - Quantity
     - 25 steps
     - 12.5 steps
     - Difference
   * - frequency, 5 to 10 ns
     - 12.800805 GHz
     - 12.800719 GHz
     - -6.8e-6
   * - frequency, 7.5 to 10 ns
     - 12.800444 GHz
     - 12.800271 GHz
     - -1.36e-5
   * - mean ``vtune``, 5 to 10 ns
     - 0.597720 V
     - 0.597724 V
     - 3.8 uV
   * - mean ``vtune``, 7.5 to 10 ns
     - 0.596134 V
     - 0.596135 V
     - 0.6 uV
   * - rising crossings of ep-en after 1.5 ns
     -
     -
     - at most 0.046 ps, 0.023 ps on average
   * - CPU
     - 24.5 s
     - 14.5 s
     - 0.59

Over two reference periods the frequency meets 1e-5 and ``vtune`` 10 uV. Over a single period the frequency differs by 1.36e-5, which is a crossing read 0.035 ps apart at the ends of a 2.5 ns window. The settling verdict reads the phase at each crossing, where the two steps agree within 0.05 ps against the 1 ps tolerance.

Preset DAC in the whole deck
----------------------------

The whole deck carries the preset DAC cut to the path of its code, as the fitted deck does: the selected path of the switch tree, the off switches beside it with their far ends on their ladder taps, the ladder, the bit inverters and the enable. With the whole tree the operating point at fast, -40 C fails. The cut takes 168 of the 396 devices of the DAC. The operating point of the typical prefix deck at code 31 reads 0.5915802 V on ``vtune`` with the cut against 0.5915759 V with the whole DAC (4.3 uV), and the same supply currents to six digits. Every prefix and every run that loads its snapshot carries the cut of the same code, so a snapshot always loads into the circuit that saved it.

Cost
----

Measured with ``signoff sim signoff/ilmsubsampler.toml loop --corner typical --out build/signoff/loop-typ`` at LOOP_JOBS=3, on a machine shared with up to five other ngspice runs:

.. list-table::
   :header-rows: 1

   * - Phase
     - Runs
     - CPU
     - Wall
   * - search
     - 4 of 24 cycles
     - 92 s
     - 47 s
   * - count
     - 2 of 15 ns
     - 172 s
     - 90 s
   * - prefix and coarse walk
     - 2 of 20 ns (228 and 211 s), coarse walk of 49 ns (69 s)
     - 508 s
     - 454 s
   * - fit
     - 2 of about 35 ns (387 and 391 s)
     - 778 s
     - 417 s
   * - settle
     - 2 of 400 periods (1,443 s each)
     - 2,887 s
     - 1,444 s
   * - transistor
     - 2 of about 26 ns (263 and 314 s), beside the settling pair
     - 577 s
     -
   * - whole bench
     -
     - 5,014 s
     - 2,476 s

At fast (``--out build/signoff/loop-fast``, the same sharing) the bench took 6,391 s of CPU and 2,959 s of wall, with the settling pair again at 400 periods (1,744 s each) and the fit walks at 599 and 604 s on a more loaded machine. The whole deck takes about 11 s of CPU a nanosecond and the fitted deck about 3.6 s a reference period. The settling pair ran to its cap of 400 periods because both runs slipped a cycle on the way in, and it takes more than half of the time. A pair that locks without a slip stops at the length that the measured loop needs (117 periods at typical), about 420 s.

The second prefix costs one whole-deck prefix (211 s of CPU at typical). It cannot be replaced by continuing the first prefix at the new code: a code step settles on ``vtune`` through the loop filter's series resistor into its 50 pF, with a time constant of at least 170 ns at typical and 190 ns at slow (Preset DAC notes, design), while a prefix from its operating point starts with the filter charged. It is skipped where the count's code is right. At typical the first code was one step low (-2.10 MHz) and at fast two steps low (-3.46 MHz), so the count decks, which leave out the pump, filter, buffers and helper, read 2 to 3.5 MHz above the whole deck.
