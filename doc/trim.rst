Trimming the correlator's offset
================================

The correlator's own offset is far larger than the LO-only row allows. Mismatch in the quad, the loads and the cascodes leaves a difference current of about 2 to 3 uA at 1 sigma, and the window integrates it to 195 to 317 mV at 3 sigma. A 10-bit current DAC at the loads' drains cancels that current. The receiver sets its code once, from LO-only windows, and holds it while the correlator runs. The LO-only figure of the specification is therefore a trimmed figure, and this guide says what the receiver has to do to get it.

The DAC is a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from identical PMOS unit fingers. The fine range is 1.2 to 1.3 coarse steps, so the search can absorb most of the coarse steps' mismatch, and the DAC steps back at every coarse carry by design. ``TRIM[9]`` is the most significant bit, and a bit at VDD steers its current to the OUTP side, so the end value rises with the code.

Running the trim
----------------

You run the trim with the RF input muted (held at its common mode) and the LO template running as in normal operation, with the same clock phases. Each reading of the search is the end value OUTP - OUTN at 6.25 ns, taken through the track-and-hold and the ADC.

Wait before the first reading. The fine DAC's gate node VDACF is moved only by the fine reference current, so it slews for several microseconds after the supply comes up or after IBIAS returns, and until it arrives the end value reads 30 to 48 mV high. ``make trim-wait`` at commit d4caa18 held the cell in its clear without mismatch at code 520, then ran one window, and found the least wait after which the end value stays within half a fine step of its settled value.

.. list-table::
   :header-rows: 1

   * - event
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VDD from 0 to 1.8 V in 10 ns
     - 5 us
     - 6.25 us
     - 4.5 us
     - 5.5 us
     - 4 us
   * - IBIAS back after 100 ns at 0, in 10 ns
     - 3.25 us
     - 3.5 us
     - 3.5 us
     - 3 us
     - 3 us

Wait 8 us after power-up and after IBIAS returns before the first reading. The waits were found on a grid of 0.25 us, at one code and without mismatch. Only an IBIAS gap of 100 ns was run, and a longer gap lets VDACF rise further, toward its start at power-up, so 8 us is the figure for both events.

Average each reading over 32 windows (0.2 us). ``make trim-noise`` at commit d4caa18 ran a ``.noise`` and an AC run of the whole cell in the integrate phase, at code 512 without mismatch, and weighted the noise current across the outputs by the 5 ns window and by the mean of 32 windows one period apart. The table gives its rms figures, beside the sizing's ``noise of one window``, which counts only the drain thermal noise of the loads and the quad.

.. list-table::
   :header-rows: 1

   * - corner
     - one window (mV)
     - mean of 32 (mV)
     - mean of 32, below 1 MHz (mV)
     - sizing, one window (mV)
     - fine step (mV)
   * - tt
     - 4.89
     - 1.95
     - 1.70
     - 3.34
     - 1.71
   * - ss_cold
     - 4.53
     - 2.03
     - 1.80
     - 2.97
     - 1.31
   * - ss_hot
     - 4.36
     - 1.56
     - 1.34
     - 3.07
     - 1.52
   * - ff_cold
     - 5.50
     - 2.52
     - 2.24
     - 3.55
     - 1.88
   * - ff_hot
     - 5.19
     - 1.88
     - 1.62
     - 3.62
     - 2.06

The mean of 32 windows falls only 2.2 to 2.8 times below one window, not by the square root of 32, because most of what is left lies below 1 MHz, where the flicker noise of the quad is nearly the same in every window of the average. A reading therefore carries 1.6 to 2.5 mV rms, 0.9 to 1.6 fine steps, and a longer average would not reduce it much. The figures leave out the kT/C of the clear, the noise below 1 kHz, the quad's switching by the LO, and every source outside the cell.

The search knows its own readings and two figures of the design: the fine steps that make one coarse step (50.1, the sizing's ratio at tt) and 250 mV, up to which the cell reads linearly. It needs nothing of the process corner or the temperature. It runs as follows.

#. Read code 512. This is the untrimmed end value.
#. Step the coarse code (``TRIM[9:6]``) by two toward zero, keeping the fine code, and read again. A reading beyond 250 mV gives only its sign, so repeat this step until two readings lie within 250 mV. Their slope is the coarse slope.
#. Place the zero by the coarse slope, and set the coarse code whose fine range holds it nearest mid-range, with the fine code (``TRIM[5:0]``) at the zero. The fine slope is the coarse slope over 50.1.
#. Hold the coarse code and step the fine code by the reading over the fine slope. Where the last two fine readings lie at least 8 codes apart and their secant lies within 0.5 to 2 times the first fine slope, use the secant instead.
#. Where the fine code must pass 0 or 63, step the coarse code by one toward the zero and resume at fine code 32, so the fine search never crosses a coarse carry. Where that would return to the coarse code just left, the zero lies in a gap at the carry between the two, and the search stops.
#. Stop when a reading lies within 0.6 of the fine slope, or when two neighbouring fine codes read on either side of zero, or at the end of the code range, or after ten readings.
#. Keep the code whose reading lay nearest zero, and hold it as the static trim code.

The ``lo_only`` and ``pulse`` benches run exactly this search in ngspice (``benches/trim_search.inc``), one window for each reading, because the benches read without noise. On the search's model plant, readings with 2.1 mV rms of noise ended 0.75 to 2.5 mV from the true zero in four cases, and a search whose readings were single windows, with 5.85 mV rms, ended 4.75 mV from it (``tests/test_trim_search.py``). On silicon the reading's noise adds to the trimmed figures below in this way.

Repeat the trim at power-up and whenever the die temperature has moved by more than 5 C since the last one. Over 5 C the trimmed end value moved by 0.69 to 1.08 mV/C at 3 sigma, so the step adds 3.4 to 5.4 mV at 3 sigma (see Drift below).

Untrimmed and trimmed end values
--------------------------------

These figures come from the ``lo_only`` row of ``signoff run`` at commit 3ca1a33 on the schematic, with the 30 mismatch samples of the row at each corner. The untrimmed value is the first window, at code 512. The correction current is (2 code - 1023) I_unit, with the nominal unit current of 19.46 nA. The LO's own part is the trimmed end value less that with the LO at rest, at the same code.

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
     - -0.07
     - 1.54
     - 1.61
     - -6.01 to 7.57
     - 4.23 (3 to 6)
     - 0.04, 1.91
   * - ss_cold
     - 264.7
     - -0.07
     - 1.32
     - 1.39
     - -7.88 to 8.93
     - 4.47 (3 to 9)
     - 0.07, 3.09
   * - ss_hot
     - 194.6
     - 0.06
     - 1.68
     - 1.74
     - -5.58 to 6.40
     - 4.27 (3 to 6)
     - 0.04, 1.26
   * - ff_cold
     - 317.4
     - -0.18
     - 1.78
     - 1.96
     - -6.91 to 8.19
     - 4.37 (3 to 6)
     - 0.07, 3.35
   * - ff_hot
     - 229.6
     - -0.13
     - 1.87
     - 2.01
     - -4.42 to 5.93
     - 4.13 (3 to 6)
     - 0.04, 1.42

The row asks for 10 mV at every corner, and every corner meets it on these 30 samples. No sample ends more than 1.56 mV from zero. Over the 90 samples of the ``lo_only_3sigma_wide`` row the end value is 2.27 mV at ff_cold and 2.04 mV at ff_hot, and one sample at ff_cold ends 4.34 mV from zero. The correction current stays under 9 uA at every corner, far inside the 19 uA of the ``trim_current`` row. The output common mode at the end of the kept window lay within 1.186 to 1.226 V in every sample of the row.

``make mc`` at commit d4caa18 ran 300 samples (seeds 1 to 300) at each of its three corners, and ``python -m nepcorr.mc --corner`` ran ss_hot and ff_cold the same way at commit e17365e. Every corner meets the row with 300 samples. Seeds 31 to 60 alone give 1.90 mV at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - 3 sigma (mV)
     - abs(mean +- 3 sigma) (mV)
     - samples, least and greatest (mV)
   * - tt
     - -0.03
     - 1.86
     - 1.89
     - -1.84, 3.59
   * - ss_cold
     - 0.02
     - 2.11
     - 2.12
     - -1.17, 6.37
   * - ss_hot
     - 0.02
     - 1.37
     - 1.39
     - -0.98, 1.07
   * - ff_cold
     - -0.00
     - 2.69
     - 2.69
     - -6.12, 6.17
   * - ff_hot
     - -0.08
     - 1.81
     - 1.89
     - -1.56, 1.30

Every sample ended within ten windows, after at most 7 at tt, 9 at ss_cold, 7 at ss_hot, 7 at ff_cold and 8 at ff_hot. At ss_cold and ff_cold a coarse carry of a few samples steps up instead of back, so that no code reads zero. The search then stops at the nearer side of the gap, which left samples up to 6.37 mV from zero. Fixed-code windows at commit e17365e show two such gaps at ff_cold, where the sizing's fine step is 1.88 mV.

.. list-table::
   :header-rows: 1

   * - sample
     - last fine code and its end value
     - next coarse code and its end value
     - code kept
   * - 278
     - 511, -9.59 mV
     - 512, +6.17 mV
     - 512
   * - 176
     - 575, -6.12 mV
     - 576, +14.91 mV
     - 575

The fine range first spanned 1.24 to 1.76 coarse steps, because the fine reference was divided by one wide diode against a narrow slave, and the kit's ss and ff corners follow a device's total width. A diode of repeated devices as wide as the slave, and a division of 14:1, brought the fine range to 1.19 to 1.31 coarse steps (see Sizing of the correlator).

Drift
-----

``make trim-drift`` trims 30 seeds at the corner's own temperature and then runs each seed 5 C below and above with its code. These figures come from its run on the schematic at commit d4caa18, whose seeds are those of the sign-off row, so the middle column repeats the table above. It took 354 s with 2 workers. The drift is the slope of each seed's end value between the two temperatures.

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
     - -0.20, -0.07, 0.06
     - 4.09, 1.54, 3.40
     - 4.29, 1.61, 3.46
     - 0.027, 0.69
   * - ss_cold
     - -45, -40, -35
     - -0.18, -0.07, 0.04
     - 4.45, 1.32, 5.55
     - 4.63, 1.39, 5.59
     - 0.022, 0.97
   * - ff_cold
     - -45, -40, -35
     - -0.29, -0.18, -0.07
     - 6.17, 1.78, 5.21
     - 6.46, 1.96, 5.29
     - 0.022, 1.08

A step of 5 C keeps the row within 10 mV at these three corners, with 3.5 mV to spare at ff_cold. The drift run does not cover ss_hot or ff_hot.

Checks of the trim
------------------

``make trim-checks`` compares the trim with hand calculations on the schematic at tt without mismatch, with tau_o from the ``op`` bench (81.0 ns) and C_eff from the sizing (70.0 fF). Its run at commit d4caa18 gave the following.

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

``make three-period`` runs three periods at tt with seed 1 at its trimmed code (649). At commit d4caa18 the end of the window read +0.493, +0.514 and +0.511 mV in the three periods, so a one-period bench stands for the repeating windows.

``make dac-sweep`` sweeps the DAC alone at DC over codes 212 to 812 with 30 seeds at tt and ss_cold. At commit c6ab30b most seeds stepped back at the coarse carries, as the overlap makes them do, by up to 60.6 mean code steps (tt) and 63.2 (ss_cold) at the middle carry (511 to 512). Away from the coarse carries the largest step error was 1.4 codes at tt and 1.7 codes at ss_cold. Seeds 7 and 23 at tt, and 7, 13 and 23 at ss_cold, also stepped back where fine bit 5 switches (223 to 224, and every 64 codes from there), so the DAC is not monotonic within the fine range in those seeds. The sweep's mean step is the step of the difference current over the span, which moves one unit on each side, so the command compares it with twice the sizing's LSB (``dac_unit_na`` in ``build/sizing.json``) and fails when the two differ by more than 10%. The mean step was 38.91 nA at tt and 34.11 nA at ss_cold, against 38.92 and 33.98 nA (-0.02% and +0.39%). The sweep took 65 s with 2 workers.