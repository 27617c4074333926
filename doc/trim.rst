Trimming the correlator's offset
================================

The correlator's own offset is far larger than the LO-only row allows. Mismatch in the quad, the loads and the cascodes leaves a difference current of about 2 to 3 uA at 1 sigma, and the window integrates it to 130 to 210 mV at 3 sigma. A 10-bit current DAC at the loads' drains cancels that current. The receiver sets its code once, from LO-only windows, and holds it while the correlator runs. The LO-only figure of the specification is therefore a trimmed figure, and this guide says what the receiver has to do to get it.

The DAC is a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from identical PMOS unit fingers. The fine range is larger than one coarse step, so the search can absorb the coarse steps' mismatch, and the DAC steps back at every coarse carry by design. ``TRIM[9]`` is the most significant bit, and a bit at VDD steers its current to the OUTP side, so the end value rises with the code.

Running the trim
----------------

You run the trim with the RF input muted (held at its common mode) and the LO template running as in normal operation, with the same clock phases. Each reading of the search is the end value OUTP - OUTN at 6.25 ns, taken through the track-and-hold and the ADC. On silicon one window carries about 2.4 mV rms of noise (the sizing's ``noise of one window`` at ff_hot), which is more than a code step. Average about 32 windows for each reading (0.2 us), so the reading's noise falls under half a code step.

The search then runs as follows.

#. Set the code to 512 and take a reading.
#. Take the next code as the present one less the reading divided by the code step, rounded, and clipped to 0 to 1023. The code step is the sized one for the corner (1.28 mV at tt, 0.85 to 0.94 mV at ss, 1.81 to 1.85 mV at ff).
#. Where the last two codes are at least 20 apart and the slope between their readings lies within 0.7 to 1.4 of the sized code step, divide by that slope instead.
#. Stop when a reading lies within 0.6 of a code step, or when two readings past that band have the same sign at the same end of the range. Stop after four readings in any case.

The ``lo_only`` bench runs exactly this search in ngspice, one window for each reading, because the benches read without noise.

Repeat the trim at power-up and whenever the die temperature has moved by more than 5 C since the last one. Over 5 C the trimmed end value moved by 0.43 to 0.66 mV/C at 3 sigma, so the step adds 2.2 to 3.3 mV at 3 sigma (see Drift below).

Untrimmed and trimmed end values
--------------------------------

These figures come from ``signoff run signoff/nepcorr.toml`` on the schematic at commit 0f52914, with 30 mismatch samples at each corner. The untrimmed value is the first window, at code 512. The correction current is (2 code - 1023) I_unit. The LO's own part is the trimmed end value less that with the LO at rest, at the same code.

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
     - 159.0
     - -0.13
     - 4.56
     - 4.69
     - -6.05 to 6.24
     - 3.43 (2 to 4)
     - 0.02, 1.19
   * - ss_cold
     - 175.0
     - 0.25
     - 4.09
     - 4.33
     - -6.82 to 6.92
     - 3.53 (2 to 4)
     - 0.03, 1.88
   * - ss_hot
     - 127.0
     - -0.22
     - 2.16
     - 2.38
     - -5.33 to 5.67
     - 3.47 (2 to 4)
     - 0.02, 0.77
   * - ff_cold
     - 206.6
     - -1.01
     - 16.90
     - 17.91
     - -7.18 to 6.89
     - 3.40 (1 to 4)
     - 0.04, 2.18
   * - ff_hot
     - 151.3
     - -0.55
     - 5.88
     - 6.43
     - -4.98 to 5.38
     - 3.13 (2 to 4)
     - 0.02, 0.90

The row asks for 10 mV at every corner, so ff_cold misses it and the row stays in ``signoff/pending``. The seeds that miss ran out of windows. At ff_cold the fine range is 1.76 coarse steps, so a step across a coarse carry moves the end value by much less than the fine code step predicts, and four windows do not reach the band in 8 of the 30 samples. A larger or smaller sized gain was worse (46.6 mV with the geometric mean of the fine step and the mean slope, 65.2 mV with the mean slope). The correction current stays under 7.2 uA at every corner, far inside the 19 uA of the ``trim_current`` row.

With 300 samples at tt (``make mc`` at commit 0f52914) the trimmed end value had a mean of -0.05 mV and 7.0 mV at 3 sigma, so abs(mean +- 3 sigma) was 7.04 mV.

Drift
-----

``make trim-drift`` trims 30 seeds at the corner's own temperature and then runs each seed 5 C below and above with its code. These figures come from its run on the schematic at commit 0f52914. The drift is the slope of each seed's end value between the two temperatures.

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
     - -0.22, -0.13, -0.05
     - 4.79, 4.56, 5.28
     - 5.00, 4.69, 5.32
     - 0.017, 0.43
   * - ss_cold
     - -45, -40, -35
     - 0.19, 0.25, 0.31
     - 5.52, 4.09, 4.97
     - 5.71, 4.33, 5.27
     - 0.011, 0.66
   * - ff_cold
     - -45, -40, -35
     - -1.12, -1.01, -0.91
     - 16.71, 16.90, 17.68
     - 17.82, 17.91, 18.59
     - 0.021, 0.65

Checks of the trim
------------------

``make trim-checks`` compares the trim with hand calculations on the schematic at tt without mismatch, with tau_o from the ``op`` bench (115.6 ns) and C_eff from the sizing (109.6 fF). Its run at commit 0f52914 gave the following.

.. list-table::
   :header-rows: 1

   * - check
     - simulated
     - hand calculation
     - error
   * - a 1 uA source from one quad drain to the other (a difference current of 2 uA) moves the untrimmed end value by dI tau_o (1 - exp(-T/tau_o)) / (2 C_eff)
     - -44.60 mV
     - -44.65 mV
     - -0.1%
   * - one fine code step (512 to 513) equals I_fine tau_o (1 - exp(-T/tau_o)) / C_eff, with the fine DAC's step of 28.71 nA
     - 1.292 mV
     - 1.282 mV
     - +0.8%
   * - the mean code step over two coarse carries (448 to 576) against the DAC's mean unit current of 19.69 nA
     - 0.828 mV
     - 0.879 mV
     - -5.8%
   * - ``op`` bench tau_o_ns and tail_v against the sizing
     - 115.6 ns, 0.2689 V
     - 119.5 ns, 0.2689 V
     - -3.2%, 0.0%

``make three-period`` runs three periods at tt with seed 1 at its trimmed code (621). The end of the window read +0.005, +0.008 and +0.007 mV in the three periods, so a one-period bench stands for the repeating windows.

``make dac-sweep`` sweeps the DAC alone at DC over codes 212 to 812 with 30 seeds at tt and ss_cold. Every seed steps back at every coarse carry, as the overlap makes it do, by up to 67 mean code steps at the middle carry (511 to 512). Away from the carries the largest step error was 2.4 codes, and one seed at ss_cold (seed 12) also stepped back at every 32nd code, where fine bit 4 gave less current than bits 0 to 3 together.
