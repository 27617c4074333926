Trimming the correlator's offset
================================

The correlator's own offset is far larger than the LO-only row allows. Mismatch in the quad, the loads and the cascodes leaves a difference current of about 2 to 3 uA at 1 sigma, and the window integrates it to 130 to 215 mV at 3 sigma. A 10-bit current DAC at the loads' drains cancels that current. The receiver sets its code once, from LO-only windows, and holds it while the correlator runs. The LO-only figure of the specification is therefore a trimmed figure, and this guide says what the receiver has to do to get it.

The DAC is a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from identical PMOS unit fingers. The fine range is 1.2 to 1.3 coarse steps, so the search can absorb the coarse steps' mismatch, and the DAC steps back at every coarse carry by design. ``TRIM[9]`` is the most significant bit, and a bit at VDD steers its current to the OUTP side, so the end value rises with the code.

Running the trim
----------------

You run the trim with the RF input muted (held at its common mode) and the LO template running as in normal operation, with the same clock phases. Each reading of the search is the end value OUTP - OUTN at 6.25 ns, taken through the track-and-hold and the ADC. On silicon one window carries about 2.4 mV rms of noise (the sizing's ``noise of one window`` at ff_hot), which is more than a code step. Average about 32 windows for each reading (0.2 us), so the reading's noise falls under half a code step.

The search then runs as follows.

#. Set the code to 512 and take a reading.
#. Take the next code as the present one less the reading divided by the code step, rounded, and clipped to 0 to 1023. The code step is the sized one for the corner (1.61 mV at tt, 1.21 to 1.40 mV at ss, 1.83 to 1.98 mV at ff, from ``make sizing`` at commit 9b8a02b).
#. Where the last two codes are at least 20 apart and the slope between their readings lies within 0.7 to 2 times the sized code step, divide by that slope instead. A flatter slope comes from a coarse carry and is refused. A steeper one is the fine DAC's own scale, which varies by about a quarter for each sigma of mismatch.
#. Stop when a reading lies within 0.6 of a code step, or when two readings past that band have the same sign at the same end of the range. Stop after four readings in any case.

The ``lo_only`` bench runs exactly this search in ngspice, one window for each reading, because the benches read without noise.

Repeat the trim at power-up and whenever the die temperature has moved by more than 5 C since the last one. Over 5 C the trimmed end value moved by 0.45 to 0.68 mV/C at 3 sigma, so the step adds 2.2 to 3.4 mV at 3 sigma (see Drift below).

Untrimmed and trimmed end values
--------------------------------

These figures come from the ``lo_only`` row of ``signoff run`` at commit 9b8a02b on the schematic, with the 30 mismatch samples of the row at each corner. The untrimmed value is the first window, at code 512. The correction current is (2 code - 1023) I_unit. The LO's own part is the trimmed end value less that with the LO at rest, at the same code.

.. list-table::
   :header-rows: 1

   * - corner
     - untrimmed, 3 sigma (mV)
     - trimmed mean (mV)
     - trimmed 3 sigma (mV)
     - abs(mean +- 3 sigma) (mV)
     - correction current (uA)
     - windows, mean (range)
     - LO's own part, mean and 3 sigma (mV)
   * - tt
     - 248.6
     - -0.20
     - 4.53
     - 4.73
     - -5.85 to 7.20
     - 3.53 (2 to 4)
     - 0.07, 2.00
   * - ss_cold
     - 268.7
     - 0.09
     - 2.69
     - 2.78
     - -6.50 to 7.27
     - 3.47 (2 to 4)
     - 0.13, 3.47
   * - ss_hot
     - 199.8
     - -0.23
     - 4.19
     - 4.43
     - -5.32 to 5.96
     - 3.43 (2 to 4)
     - 0.05, 1.25
   * - ff_cold
     - 313.5
     - -0.55
     - 6.79
     - 7.34
     - -6.61 to 7.79
     - 3.63 (2 to 4)
     - 0.17, 3.84
   * - ff_hot
     - 241.9
     - 0.32
     - 5.25
     - 5.57
     - -5.62 to 6.49
     - 3.57 (2 to 4)
     - 0.05, 1.40

The row asks for 10 mV at every corner, and every corner meets it, ff_cold with the least margin. The untrimmed spread and every trimmed figure are larger than on the earlier design of commit 420eb41 (8.14 mV at ss_cold, its worst corner), because C_eff fell from about 110 fF to 60 to 76 fF when the CMFB's capacitors left the outputs, so each code step and each code of error is worth more millivolts. The samples that end outside 0.6 of a code step (4 at tt to 11 at ff_cold) each ran out of its four windows. The correction current stays under 7.8 uA at every corner, far inside the 19 uA of the ``trim_current`` row.

The fine range first spanned 1.24 to 1.76 coarse steps, because the fine reference was divided by one wide diode against a narrow slave, and the kit's ss and ff corners follow a device's total width. At ff_cold the search then left 17.9 mV. A diode of repeated devices as wide as the slave, and a division of 14:1, brought the fine range to 1.19 to 1.31 coarse steps (see Sizing of the correlator).

With 300 samples at tt (``make mc`` at commit 420eb41) the trimmed end value had a mean of -0.13 mV and 4.92 mV at 3 sigma, so abs(mean +- 3 sigma) was 5.06 mV. The samples ranged from -10.3 to +9.7 mV.

Drift
-----

``make trim-drift`` trims 30 seeds at the corner's own temperature and then runs each seed 5 C below and above with its code. These figures come from its run on the schematic at commit 420eb41, whose seeds are those of the sign-off row, so the middle column repeats the table above. The drift is the slope of each seed's end value between the two temperatures.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - mean (mV)
     - 3 sigma (mV)
     - abs(mean +- 3 sigma) (mV)
     - drift, mean and 3 sigma (mV/C)
   * - tt
     - 22, 27, 32
     - -0.35, -0.28, -0.21
     - 3.25, 3.85, 5.38
     - 3.60, 4.13, 5.58
     - 0.015, 0.45
   * - ss_cold
     - -45, -40, -35
     - -0.25, -0.19, -0.12
     - 8.96, 7.95, 8.27
     - 9.21, 8.14, 8.39
     - 0.013, 0.66
   * - ff_cold
     - -45, -40, -35
     - -0.65, -0.59, -0.53
     - 3.72, 4.18, 6.65
     - 4.36, 4.77, 7.18
     - 0.012, 0.68

A step of 5 C keeps the row within 10 mV at these three corners, but leaves ss_cold with under 1 mV to spare, which is why the receiver must not wait for a larger step.

Checks of the trim
------------------

``make trim-checks`` compares the trim with hand calculations on the schematic at tt without mismatch, with tau_o from the ``op`` bench (115.8 ns) and C_eff from the sizing (109.6 fF). Its run at commit 420eb41 gave the following.

.. list-table::
   :header-rows: 1

   * - check
     - simulated
     - hand calculation
     - error
   * - a 1 uA source from one quad drain to the other (a difference current of 2 uA) moves the untrimmed end value by dI tau_o (1 - exp(-T/tau_o)) / (2 C_eff)
     - -44.61 mV
     - -44.65 mV
     - -0.1%
   * - one fine code step (512 to 513) equals I_fine tau_o (1 - exp(-T/tau_o)) / C_eff, with the fine DAC's step of 24.61 nA
     - 1.107 mV
     - 1.099 mV
     - +0.7%
   * - the mean code step over two coarse carries (448 to 576) against the DAC's mean unit current of 19.44 nA
     - 0.828 mV
     - 0.868 mV
     - -4.6%
   * - ``op`` bench tau_o_ns and tail_v against the sizing
     - 115.8 ns, 0.2689 V
     - 119.4 ns, 0.2689 V
     - -3.0%, 0.0%

``make three-period`` runs three periods at tt with seed 1 at its trimmed code (629). At commit 420eb41 the end of the window read +0.123, +0.128 and +0.127 mV in the three periods, so a one-period bench stands for the repeating windows.

``make dac-sweep`` sweeps the DAC alone at DC over codes 212 to 812 with 30 seeds at tt and ss_cold. At commit 420eb41 most seeds stepped back at the coarse carries, as the overlap makes them do, by up to 61 mean code steps (tt) and 64 (ss_cold) at the middle carry (511 to 512). Away from the coarse carries the largest step error was 1.4 codes at tt and 1.7 codes at ss_cold. Seeds 7 and 23 at tt, and 7, 13 and 23 at ss_cold, also stepped back where fine bit 5 switches (223 to 224, and every 64 codes from there), so the DAC is not monotonic within the fine range in those seeds. The sweep's mean step is the step of the difference current over the span, which moves one unit on each side, so the command compares it with twice the sizing's LSB (``dac_unit_na`` in ``build/sizing.json``) and fails when the two differ by more than 10%. At commit 6483a54 the mean step was 35.42 nA at tt and 30.81 nA at ss_cold, against 35.37 and 30.60 nA (+0.13% and +0.66%).
