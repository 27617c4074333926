Trimming the correlator's offset
================================

The correlator's own offset is far larger than the LO-only row allows. Mismatch in the quad, the loads and the cascodes leaves a difference current of about 2 to 3 uA at 1 sigma, and the window integrates it to 195 to 317 mV at 3 sigma. A 10-bit current DAC at the loads' drains cancels that current. The receiver sets its code once, from LO-only windows, and holds it while the correlator runs. The LO-only figure of the specification is therefore a trimmed figure, and this guide says what the receiver has to do to get it.

The DAC is a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from identical PMOS unit fingers. The fine range is 1.2 to 1.3 coarse steps, so the search can absorb the coarse steps' mismatch, and the DAC steps back at every coarse carry by design. ``TRIM[9]`` is the most significant bit, and a bit at VDD steers its current to the OUTP side, so the end value rises with the code.

Running the trim
----------------

You run the trim with the RF input muted (held at its common mode) and the LO template running as in normal operation, with the same clock phases. Each reading of the search is the end value OUTP - OUTN at 6.25 ns, taken through the track-and-hold and the ADC. On silicon one window carries about 3.6 mV rms of noise (the sizing's ``noise of one window`` at ff_hot, ``make sizing`` at commit c6ab30b), which is more than a code step. Average about 32 windows for each reading (0.2 us), so the reading's noise falls under half a code step.

The search then runs as follows.

#. Set the code to 512 and take a reading.
#. Take the next code as the present one less the reading divided by the code step, rounded, and clipped to 0 to 1023. The code step is the sized one for the corner (1.71 mV at tt, 1.31 to 1.52 mV at ss, 1.88 to 2.05 mV at ff, from ``make sizing`` at commit c6ab30b).
#. Where the last two codes are at least 20 apart and the slope between their readings lies within 0.7 to 2 times the sized code step, divide by that slope instead. A flatter slope comes from a coarse carry and is refused. A steeper one is the fine DAC's own scale, which varies by about a quarter for each sigma of mismatch.
#. Stop when a reading lies within 0.6 of a code step, or when two readings past that band have the same sign at the same end of the range. Stop after four readings in any case.

The ``lo_only`` bench runs exactly this search in ngspice, one window for each reading, because the benches read without noise.

Repeat the trim at power-up and whenever the die temperature has moved by more than 5 C since the last one. Over 5 C the trimmed end value moved by 0.69 to 1.08 mV/C at 3 sigma, so the step adds 3.4 to 5.4 mV at 3 sigma (see Drift below).

Untrimmed and trimmed end values
--------------------------------

These figures come from the ``lo_only`` row of ``signoff run`` at commit cd2c3ea on the schematic, with the 30 mismatch samples of the row at each corner. The untrimmed value is the first window, at code 512. The correction current is (2 code - 1023) I_unit. The LO's own part is the trimmed end value less that with the LO at rest, at the same code.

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
     - 245.0
     - 0.04
     - 3.96
     - 4.00
     - -6.01 to 6.75
     - 3.47 (2 to 4)
     - 0.04, 1.90
   * - ss_cold
     - 264.7
     - 0.20
     - 4.59
     - 4.79
     - -6.85 to 7.80
     - 3.57 (2 to 4)
     - 0.07, 3.09
   * - ss_hot
     - 194.6
     - 0.32
     - 2.65
     - 2.97
     - -5.39 to 6.25
     - 3.43 (2 to 4)
     - 0.04, 1.26
   * - ff_cold
     - 317.4
     - -0.36
     - 6.00
     - 6.36
     - -7.26 to 8.41
     - 3.43 (2 to 4)
     - 0.07, 3.35
   * - ff_hot
     - 229.6
     - 1.02
     - 14.11
     - 15.13
     - -4.89 to 6.62
     - 3.23 (2 to 4)
     - 0.03, 1.42

The row asks for 10 mV at every corner. Four corners meet it, and ff_hot misses with 15.13 mV. Its sample 9 read 61.6 mV at code 512, 65.9 mV at 482 (the middle carry lies between them), and 5.4 mV at 450, and the secant of the last two sent it to 447, across the coarse carry at 448, where it read 25.2 mV with its four windows spent. Run at fixed codes outside sign-off, that sample reads 1.4 mV at code 448, 11.8 mV at 440 and -7.4 mV at 430, so the DAC reaches the answer and the search does not. The samples that end outside 0.6 of a code step (4 at ff_hot to 7 at ss_hot and ff_cold) each ran out of its four windows. Over the 90 samples of the ``lo_only_3sigma_wide`` row the end value is 6.34 mV at ff_cold and 9.39 mV at ff_hot, and sample 9 is the one past 10 mV at ff_hot. The correction current stays under 8.5 uA at every corner, far inside the 19 uA of the ``trim_current`` row.

The output common mode at the end of the search's last window lay within 1.179 to 1.232 V in every sample of the run. Before the CMFB held it, the same deck on the schematic of commit 2aa96e6, run outside sign-off on samples 1 to 90 at ff_hot, ended with the common mode at 0.959 to 1.540 V, and the samples whose common mode was high lost the outputs' resistance and could not be trimmed in four windows.

The fine range first spanned 1.24 to 1.76 coarse steps, because the fine reference was divided by one wide diode against a narrow slave, and the kit's ss and ff corners follow a device's total width. At ff_cold the search then left 17.9 mV. A diode of repeated devices as wide as the slave, and a division of 14:1, brought the fine range to 1.19 to 1.31 coarse steps (see Sizing of the correlator).

``make mc`` at commit cd2c3ea ran 300 samples at tt and at ff_hot. At tt the trimmed end value had a mean of -0.10 mV and 6.27 mV at 3 sigma, so abs(mean +- 3 sigma) was 6.37 mV, and the samples ranged from -14.5 to +12.7 mV. At ff_hot the mean was 0.23 mV and 7.23 mV at 3 sigma, so abs(mean +- 3 sigma) was 7.46 mV, and the samples ranged from -12.3 to +25.2 mV. Four samples at ff_hot end beyond 10 mV, each after four windows: three at codes 443 to 447, just under the coarse carry at 448, and one at 422, just over 416, where fine bit 5 switches.

Drift
-----

``make trim-drift`` trims 30 seeds at the corner's own temperature and then runs each seed 5 C below and above with its code. These figures come from its run on the schematic at commit c6ab30b, whose seeds are those of the sign-off row, so the middle column repeats the table above. It took 222 s with 2 workers. The drift is the slope of each seed's end value between the two temperatures.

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
     - -0.10, 0.04, 0.18
     - 5.34, 3.96, 5.16
     - 5.44, 4.00, 5.33
     - 0.027, 0.69
   * - ss_cold
     - -45, -40, -35
     - 0.06, 0.20, 0.34
     - 5.76, 4.59, 7.42
     - 5.82, 4.79, 7.76
     - 0.027, 0.96
   * - ff_cold
     - -45, -40, -35
     - -0.51, -0.36, -0.22
     - 7.00, 6.00, 8.98
     - 7.51, 6.36, 9.20
     - 0.029, 1.08

A step of 5 C keeps the row within 10 mV at these three corners, but leaves ff_cold with under 1 mV to spare at -35 C, which is why the receiver must not wait for a larger step. The drift run does not cover ff_hot, where the row misses (see the table above).

Checks of the trim
------------------

``make trim-checks`` compares the trim with hand calculations on the schematic at tt without mismatch, with tau_o from the ``op`` bench (81.0 ns) and C_eff from the sizing (70.0 fF). Its run at commit c6ab30b gave the following.

.. list-table::
   :header-rows: 1

   * - check
     - simulated
     - hand calculation
     - error
   * - a 1 uA source from one quad drain to the other (a difference current of 2 uA) moves the untrimmed end value by dI tau_o (1 - exp(-T/tau_o)) / (2 C_eff)
     - -68.62 mV
     - -69.30 mV
     - -1.0%
   * - one fine code step (512 to 513) equals I_fine tau_o (1 - exp(-T/tau_o)) / C_eff, with the fine DAC's step of 24.63 nA
     - 1.707 mV
     - 1.707 mV
     - +0.0%
   * - the mean code step over eight fine codes (512 to 520) against the same fine step
     - 1.709 mV
     - 1.707 mV
     - +0.1%
   * - the mean code step over two coarse carries (448 to 576) against the DAC's mean unit current of 19.46 nA
     - 1.280 mV
     - 1.349 mV
     - -5.1%
   * - ``op`` bench tau_o_ns and tail_v against the sizing
     - 81.0 ns, 0.2691 V
     - 81.5 ns, 0.2691 V
     - -0.7%, 0.0%

``make three-period`` runs three periods at tt with seed 1 at its trimmed code (623). At commit c6ab30b the end of the window read +0.270, +0.270 and +0.267 mV in the three periods, so a one-period bench stands for the repeating windows.

``make dac-sweep`` sweeps the DAC alone at DC over codes 212 to 812 with 30 seeds at tt and ss_cold. At commit c6ab30b most seeds stepped back at the coarse carries, as the overlap makes them do, by up to 60.6 mean code steps (tt) and 63.2 (ss_cold) at the middle carry (511 to 512). Away from the coarse carries the largest step error was 1.4 codes at tt and 1.7 codes at ss_cold. Seeds 7 and 23 at tt, and 7, 13 and 23 at ss_cold, also stepped back where fine bit 5 switches (223 to 224, and every 64 codes from there), so the DAC is not monotonic within the fine range in those seeds. The sweep's mean step is the step of the difference current over the span, which moves one unit on each side, so the command compares it with twice the sizing's LSB (``dac_unit_na`` in ``build/sizing.json``) and fails when the two differ by more than 10%. The mean step was 38.91 nA at tt and 34.11 nA at ss_cold, against 38.92 and 33.98 nA (-0.02% and +0.39%). The sweep took 65 s with 2 workers.