Control logic and registers
===========================

The control logic (``rtl/pll_ctrl.sv``) runs on ``clk_logic``, a quarter of the reference (100 MHz). It starts the oscillator, searches the coarse and mid codes, presets vtune, hands the loop to the sampler, confirms lock and then tracks drift with the mid bank. The frequency counter runs in the helper clock domain, taken from the Johnson ring of ``freq_helper``. The comparator inputs (``beat_hi``, ``beat_lo``, ``out_lo``, ``in_lo``, ``in_hi``, ``out_hi``) are synchronised with two flip-flops before use.

After ``rst_n`` is released the registers hold their defaults, so the PLL acquires lock in automatic mode with no register access.

Register port
-------------

The port is APB-style with 16-bit data. A write takes effect when ``psel``, ``penable`` and ``pwrite`` are high on a rising edge of ``clk_logic``. ``prdata`` is combinational from ``paddr`` while ``psel`` is high and zero otherwise. ``pready`` is always high, so every transfer completes without wait states. Unused bits read as zero, and writes to read-only registers are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x00
     - CONTROL
     - read/write
     - 0x0401
     - enable, mode, restart, manual loop and trim
   * - 0x04
     - STATUS
     - read
     - 0x0000
     - lock, cal_fail, code at end, state
   * - 0x08
     - CODES
     - read/write
     - 0x0208
     - codes in use (read), manual codes (write)
   * - 0x0C
     - PRESET
     - read/write
     - 0x1E1E
     - preset in use (read), manual preset
   * - 0x10
     - COUNT
     - read
     - 0x0000
     - last valid helper count
   * - 0x14
     - KVCO
     - read
     - 0x0000
     - measured Kvco and the trim in use
   * - 0x18
     - FINE
     - read/write
     - 0x6A1E
     - preset centre, FINE level step, preset settling
   * - 0x1C
     - KVREF
     - read/write
     - 0x0066
     - expected Kvco for the pump trim

.. list-table:: Fields
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Meaning
   * - CONTROL
     - 0
     - enable
     - 1 runs the sequence. 0 holds the sequencer idle with the helper down and the preset on.
   * - CONTROL
     - 2:1
     - mode
     - 0 automatic, 1 manual, 2 hold (3 acts as hold)
   * - CONTROL
     - 3
     - restart
     - writing 1 restarts at START (or re-enters manual), reads 0
   * - CONTROL
     - 4
     - loop_closed
     - manual mode only: 1 releases the preset and runs the pump
   * - CONTROL
     - 10:8
     - trim
     - pump trim used in manual mode (reset 4)
   * - STATUS
     - 0
     - lock
     - copy of the ``lock`` pin
   * - STATUS
     - 1
     - cal_fail
     - copy of the ``cal_fail`` pin
   * - STATUS
     - 2
     - code_at_end
     - mid code in use is 0 or 64
   * - STATUS
     - 7:4
     - state
     - sequencer state, see the state table
   * - CODES
     - 3:0
     - coarse
     - coarse code (manual value on write, reset 8)
   * - CODES
     - 10:4
     - mid
     - mid code M, 0 to 64 (manual value on write, clipped at 64, reset 32)
   * - PRESET
     - 5:0
     - manual_preset
     - preset DAC code used in manual mode (reset 30)
   * - PRESET
     - 13:8
     - preset
     - preset DAC code at the pins (read only)
   * - COUNT
     - 12:0
     - count
     - helper edges in the last valid window, 16 oscillator cycles each
   * - KVCO
     - 8:0
     - kvco
     - half beat cycles per FINE level pair, see FINE below
   * - KVCO
     - 10:8
     - trim
     - pump trim at the pins (read only)
   * - FINE
     - 5:0
     - centre
     - preset code for 0.6 V (reset 30, for a DAC step of 10 mV)
   * - FINE
     - 11:8
     - level_step
     - FINE levels at centre minus and plus this many codes (reset 10)
   * - FINE
     - 15:12
     - settle
     - preset settling time in units of 16 clocks (reset 6, 0.96 us), see FINE below
   * - KVREF
     - 8:0
     - kvco_ref
     - expected kvco reading at the typical Kvco (reset 102)

Note that the CODES and PRESET fields that are written are the manual values. They act on the pins in manual mode only, while a read of CODES always returns the codes that drive the banks.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Codes, preset and trim
     - Drift tracking
     - Loss of lock
   * - automatic (default)
     - from the acquisition
     - on while locked
     - lock drops, tracking stops, and the sequence restarts at START with the helper on
   * - manual
     - from CODES, PRESET and CONTROL.trim, loop open or closed by CONTROL.loop_closed
     - off
     - only the flag drops. It returns after 128 clocks with no beat crossing and both outer comparators inside.
   * - hold
     - from the acquisition
     - frozen
     - lock drops, tracking stays frozen, and the sequence restarts at START

A change into or out of manual mode takes effect at once. Leaving manual mode starts a new acquisition at START. In manual mode the helper stays on and the counter runs 128-clock windows back to back, so COUNT follows the oscillator.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Action
     - Time
   * - IDLE
     - 0
     - after reset, after ``ref_ok`` returns, or while disabled. Helper down, preset on.
     - 1 clock
   * - START
     - 1
     - helper on, coarse 8, mid 32, preset at the centre code (0.6 V), pump trim 0
     - 0.5 us
   * - COARSE
     - 2
     - 4-bit successive approximation on 64-clock windows, then the nearer of the last band kept and the band below it, with one more window when one of the two has not been counted (band 0 when no bit was kept)
     - 2.9 to 3.6 us
   * - MID
     - 3
     - 6-bit successive approximation from code 32, bits 5 to 3 on 64-clock windows and bits 2 to 0 on 128-clock windows. The last window also counts the beats at the centre preset.
     - 6.2 us
   * - FINE
     - 4
     - beat counts at the low and high preset levels, then the preset for zero error and the pump trim
     - 5.9 us
   * - HANDOFF
     - 5
     - preset released, pump on
     - 0.5 us
   * - CONFIRM
     - 6
     - one 128-clock window with no beat crossing and a count within one of 1024
     - 1.3 us
   * - LOCKED
     - 7
     - lock high, helper down, drift tracking on in automatic mode
     -
   * - FAIL
     - 8
     - search ended at a mid code limit, or CONFIRM failed three times. cal_fail high, lock low, helper down, preset on.
     -
   * - MANUAL
     - 9
     - codes from the registers
     -

The times are those of the logic bench (RTL in Icarus around the model's typical parameter file, from ``signoff sim`` of the logic bench; the CI run of commit 3b85315 printed 0 failures), where lock came 17.4 to 18.1 us after reset against the 20 us limit of the specification. FINE takes three preset settling times of 0.96 us in all and two beat windows, so its time follows the FINE.settle field. A bit is kept in COARSE and MID while the count is above the target (512 in a 64-clock window, 1024 in a 128-clock window), since more capacitance lowers the frequency. MID ends on the last code that it counted rather than stepping once more, because one count of a 128-clock window (12.5 MHz) spans about three mid units and FINE takes up the rest with the preset. With that keep rule MID can stop on a code at which the oscillator is still fast by one count of the window that decided a bit plus one mid unit (25 MHz and a unit for bits 5 to 3), and FINE then sets the preset below the centre. Drift tracking acts only outside the inner window, so the locked mid code can lie up to Kvco (0.6 V - ``window_in_lo``) / unit below the code that holds the target at 0.6 V, or Kvco (``window_in_hi`` - 0.6 V) / unit above it. The MID reach cases of the logic bench put that code at 64 and at 0 and check the locked code against this rule. The search fails when every MID bit was kept and the count at code 63 is still more than 2 above 1024, or when none was kept and the count at code 1 is more than 2 below 1024.

A CONFIRM window that counts within one of 1024 but sees a beat crossing is taken as the end of the pull-in, and one more window follows with the loop closed. A count outside that range sends the sequence back to FINE. Either counts as a CONFIRM failure.

Each window starts 4 clocks after a code change. A window whose first or last Johnson sample is illegal is discarded and repeated, and 16 discarded windows in a row end the search in FAIL.

FINE
----

FINE counts changes of side of the phase monitor (``beat_hi`` after ``beat_lo`` or the reverse) over 128 clocks at three preset levels: the centre code, the centre minus ``level_step`` and the centre plus ``level_step``. A count n is n/2 beat cycles in 1.28 us, so one count is 0.39 MHz of frequency error. The centre count comes from the last MID window, where the preset already sits at the centre. The preset then moves to the low level, waits half the settling time (the step is half of the next one) and counts, then moves to the high level, waits the settling time and counts.

A count gives the size of the frequency error and not its sign, and the error is linear in vtune, so the three counts b_l, b_c and b_h lie on a V. The oscillator is fast at the centre when b_h is at least b_l, since the level that counts more beats lies farther from the crossing. Of the two segments of the V, the one from the centre to the level with more beats holds no crossing, so its slope is the Kvco. The span S is the change of count over the level pair (2 ``level_step`` codes):

.. list-table::
   :header-rows: 1

   * - Case
     - Span S
   * - 2 b_c at least the larger outer count (no crossing between the levels)
     - difference of the outer counts
   * - otherwise
     - twice the difference of the larger outer count and b_c

The crossing lies round(2 ``level_step`` b_c / S) codes below the centre for a fast oscillator and as far above it for a slow one. No value of Kvco is assumed, so FINE works at any Kvco for which the outer counts stay below about 130 (50 MHz of beat). The KVCO register reads S. A span of zero leaves the preset at the centre.

A crossing more than 27 codes from the centre is beyond the preset's safe reach. FINE then moves the mid code toward it by b_c / 16 units (at least one), which never passes the target for units of up to 6.25 MHz, and runs again from the centre with its own centre count, three passes at most. A crossing within 27 codes is taken as it is, even outside the inner window, because drift tracking recentres vtune once locked. The preset then goes to the crossing and settles for one and a half settling times before HANDOFF.

While the preset holds vtune the pump stays at trim 0. The pump runs with every reference cycle and its pull through the preset resistance shortens the beats near the crossing, less so at its smallest current. The pump trim is then set to round(7 ``kvco_ref`` / S) - 3, limited to 0 to 7, so that Kd Kvco stays at its value for trim 4 at the expected Kvco. This holds because the pump's gain follows its 3 + trim units: the pump is trimmed in slices at one current density, and the model bench holds its gain at every code within 3% of (3 + trim)/7 of code 4 at each corner (row pump_trim_law). The default ``kvco_ref`` of 102 corresponds to 200 MHz/V over 20 codes of 10 mV.

Each phase monitor output toggles a flip-flop on its own rising edge, and the toggles are synchronised to ``clk_logic``. A pulse shorter than a clock period is therefore still seen. A change of side is counted only when the other comparator fired last, so a comparator that chatters on its threshold adds nothing. Both toggles changing within one clock count as one change, which under-counts beat frequencies above about 50 MHz.

Frequency counter
-----------------

The helper divides the oscillator by 16 in CML and feeds a TSPC Johnson ring whose state advances once every 16 oscillator cycles. Two Gray counters are clocked by the ring: one on entry to state 0 (``johnson[3]`` falling) and one on entry to state 4 (``johnson[3]`` rising). Each is loaded from the other, which settled four ring steps earlier, so the pair keeps a fixed offset from any starting state. At each ``clk_logic`` edge the ring state and both counters are synchronised together. The sampled state picks the counter that changed at least two ring steps earlier (the state 0 counter in states 2 to 5, the state 4 counter otherwise), and the edge count is eight times that counter plus the ring position. A count of 1 is 25 MHz in a 64-clock window and 12.5 MHz in a 128-clock window.

Drift tracking
--------------

While locked in automatic mode, an inner comparator (``in_lo`` or ``in_hi``) read outside for 16 consecutive clocks steps the mid code by one unit, up for ``in_lo`` and down for ``in_hi``. The new unit is switched in or out by a first-order sigma-delta whose density rises from 0 to 1 over 200 clocks (2 us), so the loop sees a frequency ramp and not a step. Tracking then waits 200 clocks (2 us) from the step before it looks again, so it follows up to one unit every 2.2 us. The ramp is 2 us rather than 1 us because with 1 us the model at the slow corner, whose loop gain is 0.7 of typical, lost lock on a tracking step while the oscillator drifted by 2.3 MHz/us. The phase error of a ramp adds to that of the drift, and two crossings of the phase monitor's 30 degree threshold within 1 us drop lock. A code at 0 or 64 is not stepped further and sets code_at_end.

Loss of lock and reference loss
-------------------------------

Lock is lost when the phase monitor shows two beat crossings (a synchronised toggle of ``beat_hi`` or ``beat_lo``) within 100 clocks, or when an outer comparator reads outside for 100 consecutive clocks.

``clk_logic`` stops with the reference, so ``ref_ok`` low resets the sequencer, the lock flag and cal_fail asynchronously, which drops ``lock`` at once, puts the helper down and turns the preset on. The registers keep their values. When ``ref_ok`` returns, the reset is released two clocks later and the sequence starts again at START.
