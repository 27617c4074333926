Design review
=============

These tables carry every finding of the design review of the correlator architecture, the cases of the second review of the plan, and the findings of the later reviews and simulations into the project. A row names the case that fails, how serious it is, the fix that the design takes, and the test or run that covers it. Where that test is not built yet, the row says so, and the matching ``unbuilt`` or ``nepcorr:spec`` row stays in ``signoff/pending`` until it is.

The sizing code is built. A row that it covers names the line of its output, with the worst figure and its corner, from the run of ``make sizing`` at commit 9b8a02b (see Sizing of the correlator), which redrew the CMFB (P2). A row that names commit ea1b2a4 or 420eb41 quotes the cell before that change, and says so. The correlator's schematic and its ``op`` and ``lo_only`` benches are built. A row that they cover names the figure of ``signoff run`` on the schematic at commit 3ca1a33, or of the study target that ran at commit d4caa18 (see Trimming the correlator's offset). The ``pulse`` bench is built too, and a row that it covers names the figure of ``signoff run`` at commit 9b8a02b on the schematic, which the table at the end of this page holds for every corner. The layout is not built yet. The failing cases and their figures are those of the reviews, and the second review's cases were checked here by working their arithmetic from the plan's own figures, as each row states.

The auto-zero loop and then the output commutator were dropped for a foreground trim. The findings that concern only them are marked superseded and kept for the record.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - 1
     - The outputs do not integrate. The first plan's quad devices (17.3/0.15 um at 175 uA) give g_o near 0.4 mS, so tau_o = 2 C_eff / g_o is 0.2 ns and a synchronized pulse has decayed to 0.4 mV by 4.95 ns.
     - serious
     - Bleed sources carry most of the RF pair's current, so the quad carries about 125 uA a side with L = 0.5 um, and one cascode on each side (NMOS on the quad's drains, PMOS on the loads) raises the output resistance. tau_o stays over 20 ns at every corner.
     - Sizing, ``make sizing`` at commit 9b8a02b: ``tau_o at codes 0 / 512 / 1023`` is least at ff_hot (54.4 ns), and ``g_o, each output (AC)`` is greatest there (2.29 uS). tau_o fell from the 90.8 ns of commit ea1b2a4 because C_eff lost the CMFB's capacitors (P2). The own row ``tau_o`` asks for 20 ns. On the schematic, ``signoff run`` at commit 9b8a02b: the ``op`` bench's ``tau_o_ns`` is least at ff_hot (54.3 ns). ``nepcorr:spec:tau_o`` stays pending until the layout is drawn. The quad's long channel is in the ``switch_quad`` cell (L = 0.5 um), which is signed off for DRC, LVS and extraction.
   * - 2
     - The auto-zero stores its correction at V_az = dI / (g_az + g_o), not at zero, and the second clear leaves dI g_o / (g_az + g_o), 34 mV at 3 sigma at tt with the first plan's figures.
     - serious
     - Superseded. The auto-zero loop was dropped (C6, C7), and the offset is trimmed in the foreground.
     - None left for the loop. The offset is held by the LO-only row (``unbuilt:bench:lo_only``, ``nepcorr:spec:lo_only_3sigma*``).
   * - 3
     - Quad mismatch rectifies the LO pulse, which the loop never sees: 26 mV at 3 sigma at tt for the first plan's quad.
     - serious
     - Bleeding cuts the quad current six times, and the budget carries 6.1 mV. If the term does not close, the quad gets more gate area and less current first.
     - The LO-only bench at tt with a 3.5 mV source on one quad gate, then the 30-sample row at every corner. Not built yet: ``unbuilt:bench:lo_only`` and ``nepcorr:spec:lo_only_3sigma*``.
   * - 4
     - The track-and-hold's PMOS followers need a node above the supply.
     - serious
     - NMOS followers, which sit near 0.4 V with VCM = 1.2 V.
     - An operating point of the track-and-hold at tt and ss -40 C, then the hold bench at every corner. Not built yet: ``unbuilt:cell:track_hold`` and ``unbuilt:bench:hold``.
   * - 5
     - The tail node sits at 0.13 V at ss -40 C with the RF common mode at 1.0 V, below what a cascode mirror needs.
     - serious
     - RF common mode 1.2 V, VCM 1.2 V, and a tail without cascode. The sized cell's LO common mode is 1.40 V (V1).
     - Sizing, ``make sizing`` at commit 9b8a02b: ``least VDS - VDSAT at RF CM -50 / +50 mV`` is worst at ss_hot (62 mV, MTAIL, RF CM -50 mV), ``least VDS - VDSAT, tail`` at ss_hot (100 mV, MTAIL), and ``tail node`` is lowest at ss_cold (0.222 V). The sizing prints I_T and the quad current at RF CM ±50 mV. I_T moves least at ff_cold (1376 / 1406 uA) and most at ss_hot (1386 / 1432 uA). The quad current now stays within 1.9 uA of its value at every corner (ss_hot, 117.6 / 120.8 uA against 119.5 uA), where it moved by 13.3 uA at commit ea1b2a4 (108.4 / 131.1 uA against 121.7 uA at ss_hot), because the fast CMFB loop sinks at the quad sources (P2). On the schematic, ``signoff run`` at commit 9b8a02b: the ``op`` bench's ``headroom_mv`` is least at ss_cold (66.9 mV), held by the own row ``headroom``, which stays pending until the layout is drawn.
   * - 6
     - The reset switch is weak at VCM = 1.0 V, and a 0.40 ns second clear leaves 7.4 mV of the auto-zero voltage.
     - serious
     - VCM = 1.2 V, and the PMOS half sized with its n-well at 1.8 V. The switch and its dummies count in C_eff. The sizing widened the PMOS to 13.5/0.15 um. The second clear went with the auto-zero loop.
     - Sizing, ``make sizing`` at commit 9b8a02b: ``residue at 7.50 ns`` is worst at ss_cold (0.040 mV, against 2.5 mV), as is ``R_on, R_on C_eff`` (1366 ohm, 0.100 ns). The ``reset_switch`` primitive is in the library. At the 1.2 V common mode the switch's NMOS conducts 0.09 uS at tt against 1520 uS in its PMOS (a probe of the two devices alone, not committed), so the PMOS clears the outputs. On the schematic, ``signoff run`` at commit 9b8a02b: the pulse bench's ``residue_mv`` is worst at ss_cold (0.170 mV against the row's 5 mV). ``tests/test_pulse_figures.py`` holds it within a factor of 3 of the sizing's formula from the same end value. At commit b074351, before C_eff shrank, it was 0.898 mV. The ``reset_switch_width`` fault was MSWN and MSWP at half width. On the smaller C_eff that read 2.16 mV at ss_cold, under the row, so the residue row can no longer see a switch of half width, which is listed here as a miss of the row. The fault now narrows MSWP to a quarter, and sign-off caught it at 17.9 mV (ss_cold, ``signoff run --only faults`` on commit 9b8a02b with that patch). ``nepcorr:spec:residue`` stays pending until the layout is drawn.
   * - 7
     - CI does not finish within 60 minutes on two cores with 20 s LO-only runs.
     - serious
     - One LO-only run simulates one window from its DC operating point and must stay under 8 s on the extracted netlist. The CI budget is set for two cores.
     - ``signoff run`` on two cores with the time of each step taken from its log. Not built yet, because the benches that dominate the budget are not written. The CI time of each landed run is given in its closing note.
   * - 8
     - The peak budget assumes an ideal integrator, and the first plan reaches 89 mV against 100 mV at ss 85 C.
     - serious
     - The sizing code predicts the peak with a leaky-integrator model driven by the differential current of a transient of the cell with the pulses (P1), and aims for a margin near 1.5 at the worst corner.
     - Sizing, ``make sizing`` at commit 9b8a02b: ``leaky peak, margin over 100 mV`` is worst at ss_hot (154.1 mV, 1.54), with ``V_ideal`` 155.2 mV there. On the schematic, ``signoff run`` at commit 9b8a02b: ``peak_mv`` is 151.8 mV at ss_hot (-1.5% from the sizing) and 217.6 mV at tt (-1.2%), and the row is met at every corner. ``tests/test_pulse_figures.py`` holds the two within 10%. At commit b074351 the schematic gave 97.0 mV at ss_hot against a prediction of 158.5 mV (P1 and P2). ``nepcorr:spec:pulse_peak`` stays pending until the layout is drawn.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix, as a rule for the part
     - test or run, and its state
   * - S1
     - The plan integrates from 2.90 to 5.00 ns, 2.10 ns of the required 5 ns window. Pulses centred at 1.65 ns fall in the auto-zero phase and are cleared, so a correlation of over 100 mV reads near 0 mV, while every bench centres its pulses at 3.60 ns and passes. The LO-only row is eased too, because offset builds for 2.05 ns (1 - exp(-2.05 / 5) = 0.34) instead of 5 ns (0.63). Held: the phase table of the plan gives these times.
     - serious
     - The integrate phase lasts a full 5 ns, and the clear and auto-zero phases come before it in a longer period. The leak and offset budgets are worked for T_int = 5 ns. The plan's fallback of shortening the integrate phase is dropped.
     - Sizing, ``make sizing`` at commit ea1b2a4: the leaky model integrates from 1.25 to 6.25 ns, and ``held fraction at 6.25 ns`` is least at ff_hot (0.978). ``untrimmed end value at 3 sigma`` and the code step use T_int = 5 ns (untrimmed end value greatest at ff_cold, 232 mV). On the schematic, ``signoff run`` at commit b074351: the pulse bench centres its pulses at 1.875, 3.75 and 5.625 ns, and ``peak_early_mv`` and ``peak_late_mv`` lie within 0.1% of the centred peak at every corner (97.02 and 97.03 mV against 97.02 mV at ss_hot, 205.54 and 205.71 mV against 205.62 mV at ff_cold). ``held_fraction`` is least at ff_hot (0.973). The early and late rows miss with the centred one at ss_hot and stay pending (``nepcorr:spec:peak_early*``, ``nepcorr:spec:peak_late*``). The LO-only row is read at 6.25 ns, the end of the 5 ns integrate phase.
   * - S2
     - At lo_ghz = 1.0 the RF tone is at 2 GHz, so the difference tone is at 1 GHz, the LO's own frequency. On a 4 ns record both lie in the fourth bin, and LO feedthrough reads 0 dBc against the difference tone for any circuit. The sum tone at 3 GHz also holds the LO's third harmonic. Held: worked from the stimulus of the plan, and shown in numpy by ``tests/test_tones.py``.
     - serious
     - Each point runs twice, the second time with the RF input inverted. The product tones come from half the difference of the two outputs, and the LO feedthrough from half their sum.
     - ``nepcorr/analysis/tones.py`` separates the two runs, and its tests show that one run cannot. The two-tone bench that uses it is not built yet: ``unbuilt:bench:two_tone``, ``stretch:st_gain_error`` and ``stretch:lo_feedthrough``.
   * - S3
     - The integral check scales the pulse integral by a gain measured with small DC inputs. From the plan's figures, gm_RF = 4.2 mS and gm_LO = 0.54 mS at I_pair = 60 uA give a small-signal K of 18.9 mA/V^2, where the pulse K is 11.5 mA/V^2. The check expects 329 mV, the circuit gives about 190 mV after the leak, and the error of -42% fails the own ±25% row for a correct circuit. DC inputs present during the auto-zero are also cancelled by the loop. Held: the arithmetic follows from the plan's operating point.
     - serious
     - The integral check uses separate pulses small enough not to compress the multiplier, and the DC inputs of the gain measurement are applied only after the auto-zero ends. The ±25% limit stays.
     - Covered. The integral check is the pulse bench's post script (``nepcorr/analysis/integral.py``), with its own pulses of 30 mV peak and tau_m = 1.4 ns, and no auto-zero is left to cancel the DC inputs of the gain runs. In ``signoff run`` at commit b074351, ``integral_error_pct`` lies from -3.83% (ss_hot) to -2.07% (ff_cold), with 39.6 to 76.0 mV of output. ``tests/test_pulse_bench.py`` ran the check's pulses at 30 mV and 10 mV on the schematic at every corner, and the compression at 30 mV was -0.15% (ss_cold) to 0.44% (ff_cold). ``tests/test_integral.py`` fails outputs of 2, 0.5, -1, 1.26 and 0.74 times the scaled integral, passes 1.24 and 0.76 times, fails missing, truncated and garbled waveforms and gains, and holds the scaled integral of a rectangular product within 0.2% of its closed form. ``nepcorr:spec:integral`` stays pending until the layout is drawn.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - C1
     - The loads carried the correction pair's current as well as the quad's.
     - serious
     - Superseded. The correction pair went with the auto-zero loop.
     - None. Kept for the record.
   * - C2
     - The correction pair's floating gates leaked the outputs.
     - serious
     - Superseded. The correction pair went with the auto-zero loop.
     - None. Kept for the record.
   * - C3
     - The auto-zero did not settle in 0.8 ns, and a one-period bench depended on its start.
     - serious
     - Superseded. The auto-zero loop was dropped.
     - None. Kept for the record.
   * - C4
     - Inverting RF does not clean the difference-tone bin at LO = 1 GHz, because RF mixed with the LO's third harmonic flips with RF.
     - minor
     - At LO = 1 GHz a second pair of runs shifts both tones by 90°, and the two difference-tone phasors are averaged.
     - Open. The two-tone bench's post script, with a synthetic third-harmonic case in its tests. Not built yet: ``unbuilt:bench:two_tone`` and ``stretch:st_gain_error``.
   * - C5
     - The CI bench budget was not recounted.
     - minor
     - The budget is recounted for the benches as planned.
     - Open. The first extracted layout's CI run with the time of each step taken from its log. Not built yet, because the layout and the two-tone bench are not written (``unbuilt:cell:correlator``, ``unbuilt:bench:two_tone``). The ``pulse`` bench took about 7 s a corner on one core on the schematic.
   * - C6
     - The auto-zero switches left nine times the budgeted error on the hold capacitors.
     - serious
     - Superseded. The auto-zero loop was dropped.
     - None. Kept for the record.
   * - C7
     - A preamplifier loop with low-transconductance storage could not settle within the phase.
     - serious
     - Superseded. The auto-zero loop was dropped.
     - None. Kept for the record.

Review of the commutator
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - D1
     - The clear left a start value that the commutator could not remove.
     - serious
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.
   * - D2
     - PMOS switches at the integrating outputs could not conduct at ss -40 C, or loaded the outputs.
     - serious
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.
   * - D3
     - The exchanged capacitance carried the integrated voltage, and correlated terms were added as independent.
     - serious
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.
   * - D4
     - The own ``tau_o`` row and the offset study still described the old design.
     - minor
     - Superseded with the commutator. The ``tau_o`` row's 20 ns stays.
     - None. Kept for the record.

Review of the commutator at the cascodes' sources
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - E1
     - The all-on clear made a differential pair of the cascodes.
     - serious
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.
   * - E2
     - The cascodes' own mismatch was not cancelled during the window.
     - serious
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.
   * - E3
     - Each change of state cost signal.
     - minor
     - Superseded. The commutator was dropped for the foreground trim.
     - None. Kept for the record.

Simulations of the commutator
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - B1
     - Two cascode levels halved the cascodes' offset but left 21 to 24 mV at 3 sigma.
     - serious
     - Superseded. The commutator, the second cascode level and the dump were dropped.
     - None. Kept for the record.
   * - B2
     - No commutator arrangement held the LO-only row and the peak together.
     - serious
     - Superseded. The offset is trimmed in the foreground by a current DAC.
     - Covered for the offset by the trim. The LO-only row of ``signoff run`` at commit 3ca1a33 left abs(mean +- 3 sigma) of 1.39 mV (ss_cold) to 2.01 mV (ff_hot), each under the 10 mV row. The peak half is the pulse bench's, and with the trim in place it is met at every corner (146.5 mV at ss_hot in the same run).

Review of the offset study and the sizing
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R1
     - The study ran three corners, and the sizing needs five.
     - serious
     - The sizing runs the five corners, with each corner's passives.
     - Covered. ``make sizing`` at commit ea1b2a4 printed a table for tt, ss_cold, ss_hot, ff_cold and ff_hot, with C_int at each corner's MiM (19.6 fF at ff to 28.7 fF at ss). The LO-only row ran at the five corners on the schematic at commit 3ca1a33, with 30 samples each, worst at ff_hot (2.01 mV). ff_cold, which the study did not run, was the corner that first missed (17.9 mV at commit 0f52914), and it led to the DAC change of T5.
   * - R2
     - The residue was read where the operating point had already cleared the outputs, so it read about zero for any switch.
     - serious
     - The pulse bench runs on to 7.70 ns and reads the residue at 7.50 ns, 1.00 ns after RST rises in the next period.
     - Covered on the schematic. ``signoff run`` at commit b074351: the pulse bench reads ``residue_mv`` at 7.50 ns, worst at ss_cold (0.898 mV). The ``reset_switch_width`` fault, with the switch devices at half width, read 9.40 mV there and failed the row with one cut. The clear at 0 ns would have read 0 mV for both. ``nepcorr:spec:residue`` stays pending until the layout is drawn.
   * - R3
     - The commutator residual check compared a figure that other terms exceed.
     - serious
     - Superseded with the commutator. The trim's two hand comparisons take its place.
     - Covered. ``make trim-checks`` on the schematic at commit d4caa18: a 1 uA source between the quad drains moved the untrimmed end value by -68.62 mV against -69.30 mV by hand, and one fine code step was 1.707 mV against 1.707 mV.
   * - R4
     - An ideal CMFB would have decided the common-mode term that the study measured.
     - serious
     - Superseded with the commutator. The sized CMFB is drawn in transistors.
     - Covered for the trim. ``make three-period`` at commit d4caa18 ran three periods at tt with seed 1 at its trimmed code 649, and the end values were +0.493, +0.514 and +0.511 mV. The ss -40 C run of the finding went with the commutator and was not made.
   * - R5
     - The sizing's offset sum left out the terms that B1 measured.
     - serious
     - Superseded with the commutator. The sizing's offset lines are those of the trim.
     - Covered by the trimmed row itself, which the ``lo_only`` bench measures on the transistor schematic with every device's mismatch (figures under B2).

Simulation of the foreground trim
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - T1
     - The peak at ss 85 C was only 2% over the sizing's margin of 1.4, before the DAC's capacitance and the high MiM corner.
     - serious
     - The sizing counts the DAC and the corner's MiM in the leaky peak, and makes C_int smaller.
     - Covered on the schematic. ``signoff run`` at commit 3ca1a33 gave ``peak_mv`` of 146.5 mV at ss_hot, the least corner, a margin of 1.46, after the sizing took its pulse K from a transient and the CMFB was redrawn (P1, P2). ``nepcorr:spec:pulse_peak`` stays pending until the layout is drawn.
   * - T2
     - The trim holds only near the temperature at which it was made (1.0 to 1.3 mV/C).
     - serious
     - The LO-only bench trims at each corner's own temperature, and the datasheet states when to trim again.
     - Covered at three corners. ``make trim-drift`` on the schematic at commit d4caa18, 30 seeds trimmed at the corner's temperature and run 5 C below and above: the drift was 0.027, 0.022 and 0.022 mV/C on the mean and 0.69, 0.97 and 1.08 mV/C at 3 sigma (tt, ss_cold, ff_cold). abs(mean +- 3 sigma) rose to 4.29 mV at tt, 5.59 mV at ss_cold and 6.46 mV at ff_cold. The trim guide tells the receiver to trim again after 5 C. ss_hot and ff_hot were not run.
   * - T3
     - The trim hides a quad device narrowed by 25%.
     - serious
     - The LO-only bench prints ``trim_ua``, and the own row ``trim_current`` holds it at 19 uA or less in every sample.
     - Covered. The ``trim_current`` row of ``signoff run`` at commit 3ca1a33 is met at every corner, at most 8.93 uA (ss_cold). The ``quad_device_width`` fault (MQ1 at half width, one halving) ran every sample to code 1023 at commit 0f52914, with ``trim_current`` at 22.7 uA (ff_hot). In ``signoff run`` at commit 3ca1a33 sign-off caught it on the LO-only row with one halving, at -1158 mV (ss_cold). ``tests/test_trim_search.py`` runs the bench's search on plants that end at codes 30 and 993, which print 19.26 uA, just past the row, and at codes 40 and 983, which print 18.86 uA.
   * - T4
     - A search with a stored gain fails beyond 12% of gain error.
     - serious
     - Replaced by the search of W1, which takes its gains from its own windows.
     - Covered. ``tests/test_trim_search.py`` runs the bench's own search on plants whose fine step is 40% below and 40% and 70% above the nominal one, and each ends within 0.6 of a fine step.
   * - T5
     - A DAC of separate unit fingers is too large and too slow to simulate.
     - serious
     - A coarse DAC of 4 bits and a fine DAC of 6 bits, both of identical 3/1 um unit fingers, the fine one fed a divided current.
     - Covered. ``make sizing`` at commit 420eb41: the ``trim DAC`` line gives 277 um² of device area (under 300 um²), ``DAC fine range over a coarse step`` is 1.19 (ff_cold) to 1.31 (ss_hot), and ``DAC range`` is narrowest at ss_cold (±17.4 uA). The fine reference's diode is 14 repeated devices of the slave's size, because the kit's ss and ff corners follow a device's total width, and one wide diode had spread the fine range from 1.24 to 1.76 coarse steps. ``make dac-sweep`` at commit 420eb41 swept codes 212 to 812 with 30 seeds at tt and ss_cold: most seeds step back at the coarse carries, by design, by up to 64 mean steps at the middle carry. Off the coarse carries the largest error was 1.7 codes, and seeds 7, 13 and 23 also stepped back where fine bit 5 switches. One LO-only window took about 0.9 s on the schematic (a sample of four or five windows 3.6 to 5.6 s).
   * - W1
     - The trim search read the process corner from the models.
     - serious
     - Coarse slope from its own windows, fine search with the coarse code held.
     - ``signoff run`` at commit 3ca1a33: 2.01 mV worst (ff_hot).

Review of the trim plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - V1
     - The study's NMOS cascode gate was solved at 1.873 to 1.894 V, above the supply.
     - serious
     - LO common mode 1.40 V, VCASN from a PMOS in triode aimed at 1.675 V, and the NMOS cascodes widened to 33.18/0.3 um. Every bias node lies at least 0.1 V inside the rails.
     - Covered by the sizing. ``make sizing`` at commit ea1b2a4: the ``bias node`` lines are least at VCASN at every corner, 137 mV (tt), 133 mV (ss_cold), 149 mV (ss_hot), 122 mV (ff_cold) and 136 mV (ff_hot) from VDD. On the schematic at commit 420eb41 the ``op`` bench gave ``bias_margin_mv`` of 122 mV (ff_cold) to 149 mV (ss_hot), and ``headroom_mv`` of 59.0 mV at ss_cold, the least, which meets the 50 mV of the ``headroom`` row on the schematic. ``tests/test_op_bench.py`` runs the bench on a plant whose least margin is 48 or 52 mV, and reads 47.8 and 51.8 mV.
   * - V2
     - The DAC loads the outputs through the cascodes, and a PMOS DAC cut tau_o from 42.6 to 29.5 ns at tt.
     - serious
     - The sizing counts the DAC's conductance and capacitance at the loads' drains, and finds tau_o at codes 0, 512 and 1023.
     - Covered by the sizing. ``make sizing`` at commit ea1b2a4: ``DAC at a load drain`` is 1.643 to 2.985 uS and 10.43 to 14.37 fF, ``g_o, trim DAC through the PMOS cascode`` 0.05 to 0.06 uS, and ``C_eff`` 0.4 to 0.6 fF more than without the DAC. ``tau_o at codes 0 / 512 / 1023`` is least at ff_hot (90.8 ns, codes 0 and 1023). On the schematic at commit 420eb41 the ``op`` bench's ``tau_o_ns``, the least of the three codes, was 91.5 ns at ff_hot, the least, which meets the 20 ns of the ``tau_o`` row on the schematic. At tt it was 115.8 ns against the sizing's 119.4 ns.
   * - V3
     - A trim row in shares of the DAC's range is loosened by a larger DAC.
     - serious
     - The own row ``trim_current`` holds the correction current in uA, at most 19 uA in every sample, and the LO-only row counts as met only where it passes too.
     - Covered on the schematic. The ``trim_current`` row is met at every corner at commit 3ca1a33 (at most 8.93 uA), and so is the LO-only row.
   * - V4
     - One noisy window is not a reading for the search.
     - serious
     - The receiver averages about 32 windows for each reading, and the search takes a secant only from fine codes at least 8 apart.
     - Covered. The sizing's ``noise of one window``, which counts only the drain thermal noise of the loads and the quad, is 2.97 to 3.62 mV rms (ff_hot), above the fine code step at every corner, as ``make trim-noise`` printed it at commit d4caa18. That run puts one window of the whole cell at 4.4 to 5.5 mV rms and the mean of 32 windows at 1.6 to 2.5 mV rms, because flicker noise of the quad does not average down. ``tests/test_trim_search.py`` runs the search on plants with 2.1 mV rms of reading noise (a pseudo-random function of the code, so the case repeats), which ended within 2.5 mV of the true zero.
   * - V5
     - The CI budget did not add up on two cores, and the quad fault needs more windows.
     - serious
     - The budget assumes one LO-only window of 2 s, and the search stops once two windows read past the band at the same rail.
     - Measured on the schematic. One window took about 0.9 s on one core, and the row's 150 samples took 90 s on eight cores. In a CI run of commit eabbbcd held to two cores (``taskset``), ``make test`` took 1272 s, of which sign-off's benches took 281 s and its two faults 738 s, and the whole script 21 minutes. Open: the time on the first extracted layout.

Review of the pulse bench
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - P1
     - The sizing's pulse K was 1.5 to 1.6 times the cell's. It predicted a leaky peak of 158.5 mV at ss_hot and sized the cell to a margin of 1.59 there, and the schematic gave 97.0 mV, under the row's 100 mV.
     - serious
     - The sizing takes K from a transient of the cell at each corner, with the pulse bench's 144 mV p-p pulses and both outputs held at the corner's own output common mode, once with RF and once with RF inverted. Half the difference of the held currents drives the leaky-integrator model. The DC-transfer K stays in the report for comparison, beside the cell's own DC K from four operating points at ±5 mV.
     - Covered. ``make sizing`` at commit 9b8a02b predicted a leaky peak of 220.3 mV at tt and 154.1 mV at ss_hot, and ``signoff run`` at commit 9b8a02b gave ``peak_mv`` of 217.6 mV and 151.8 mV on the schematic (+1.2% and +1.5%, and at most +2.0% at the other corners). ``tests/test_pulse_figures.py`` holds the two within 10% at tt and ss_hot. The run also shows where the old K went wrong. At tt the DC transfers give 46.29 mA/V², the tables 36.20 mA/V², and the cell's own DC K is 26.67 mA/V², so the transfers were 1.74 times too high before any compression. The 144 mV pulse then takes the transient K down to 17.24 mA/V². ``tests/test_cellsim.py`` holds the transient K of a 10 mV pulse at 0.7 to 1.05 times the cell's own DC K (0.80 at tt). The comparison of the table K with the transfers' K is a listed miss in ``tests/test_sizing.py`` (22% apart at tt), because neither sizes the peak any more.
   * - P2
     - The CMFB's compensation capacitors integrated the signal. CCP and CCN (6.08 by 6.08 um, about 79 fF each) ran from G to each output, and G is a ground for the differential signal, so they held most of C_eff (109.6 fF at tt, of which 23.8 fF was C_int). Moved off the outputs alone, the loop rang.
     - serious
     - Both capacitors are gone, and the common-mode loop has two paths that touch the outputs only through small gates. A fast pair against VCM (MFS1, MFS2, MFR1, MFR2) drives two mirrors at L = 0.15 um whose slaves sink from the quad sources XA and XB. With the LO at rest a quad pair splits its source current evenly between the outputs, so the sinks move the common mode only, and their noise and mismatch reach the outputs as common mode. During the LO pulse they are steered as the RF pair's current is. The slow triode loop into G stays for the DC point, with one small triode finger in each sensed device and a 4 to 1 mirror into G. The sizing moves the fast loop's sink ratio until a 5 uA common-mode step overshoots by 15 to 30% at every corner.
     - Covered. ``make sizing`` at commit 9b8a02b: C_eff is 60.3 fF (ff_cold) to 75.8 fF (ss_hot), the 5 uA step overshoots by 0.16 (ff_cold) to 0.28 (ss_cold) and shifts the common mode by 16.0 to 19.1 mV, and the output common mode lies at 1.192 to 1.202 V. ``least VDS - VDSAT at RF CM -50 / +50 mV`` is least at ss_hot (62 mV in MTAIL, RF CM -50 mV), after the loads' VSD target went from 0.35 to 0.335 V. The step's waveform at ss_cold is in the sizing's report. ``tests/test_cellsim.py`` holds the step's shift within 5% of a DC operating point with the same 5 uA in each output. The peak at ss_hot is 151.8 mV on the schematic, a margin of 1.52 over the row for the layout's parasitics.
   * - H1
     - Over mismatch the output common mode spread 100 mV sigma, and the clear left 131 mV.
     - serious
     - G made high-gain, each output sensed by its own pair.
     - ``signoff run`` at commit cd2c3ea: ``residue_mismatch`` 0.23 mV worst.
   * - P3
     - At 1.62 V the peak rows fail, and CI runs only 1.8 V.
     - moderate
     - None yet. The port table states 1.8 V.
     - ``signoff sim`` of the pulse bench at commit 867427e, least peak (ss_hot): 109.3 mV at 1.71 V, 43.1 mV at 1.62 V. ``unbuilt:study:crossings`` stays pending.

Audit of the project's own checks
---------------------------------

An audit of the project's checks at commit bd10e79 made a one-line change to each, and every test still passed. Each row names that change and the test that now fails on it, shown by applying the change to a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - K1
     - The schematic check's comparisons of port order, model and nets could be switched off, because every netlist case had the right nets, ports and model. Until the correlator has a layout, this check alone holds its connections.
     - serious
     - New netlist cases: drain and source swapped, a gate on the wrong net, OUTP and OUTN swapped in the port list, a pfet where the sizing has an nfet, an extra parameter and a missing ``nf``. Each differing case must give exactly one difference.
     - Covered. ``tests/test_schematic.py``. With the port, model, net, ``nf`` or parameter comparison switched off in a copy of ``nepcorr/schematic.py``, one or two of the new cases fail each time.
   * - K2
     - A ring cell with its tap layer (65/44) removed passed the ring check ("holds no tap ring and no active device"), and with its tap removed from the ``.mag`` it passed the deviceless LVS stand-in.
     - serious
     - The ring check takes each GDS with the rings that its primitive draws (``python -m nepcorr list --rings``), and fails a cell with more or fewer rings of either polarity or an argument without its rings. The stand-in asks Magic for the node of each polarity's tap paint and fails a ring whose tap is missing, off its supply port, or on another net.
     - Covered. ``tests/test_rings.py`` and ``tests/test_netlist_check.py``, with the built ``ptap_ring`` and ``nwell_ring`` stripped of their tap in the GDS and in the ``.mag``, a drawn case without a tap, and a cell that must hold a p ring and an n ring missing either. With the count check and the tap check both taken out of a copy, 14 tests fail.
   * - K3
     - The model plant of the trim search declared ``lo_on`` but never used it, so ``lo_part_mv`` was 0 there and a wrong formula for it passed.
     - moderate
     - The plant's end value carries a part ``lo_mv`` that goes when the bench sets ``lo_on = 0``. The trim study's range of the LO part is tested with unequal values in both orders.
     - Covered. ``tests/test_trim_search.py`` asserts ``lo_part_mv`` within 0.01 mV of +3, -3 and 0 mV. With ``let lo_part_mv = 2*(rest - end_mv)`` or its sign turned in a copy of ``benches/lo_only.sp``, the +3 and -3 mV cases fail. ``tests/test_trim_study.py`` checks the range and mean of the LO part.
   * - K4
     - The sizing's residue had no second source. Doubling R_on·C_eff in its formula passed every test.
     - moderate
     - The sizing runs the cell's own clear from a set differential voltage, RST rising as in the benches. From 20 mV it reads the clear's time constant beside R_on·C_eff. From each corner's held value it takes the part of the residue that is odd in that value, which is now the residue's clear term in place of the formula. The clear from 20 mV follows R_on·C_eff, but from the held value of about 250 mV it is slower at first, for a cause not yet separated (the switch's own resistance falls with the voltage across it), so the formula left a quarter of the cell's residue at ss_cold.
     - Covered. ``tests/test_pulse_figures.py`` holds R_on·C_eff within 20% of the clear run at ss_cold (0.100 ns against 0.094 ns in ``make sizing`` at commit 6483a54). With R_on·C_eff doubled in a copy of ``nepcorr/sizing.py``, its ratio reads 0.47 and the test fails. ``tests/test_cellsim.py`` holds the clear run at tt within 20% of R_on of the switch alone times C_eff of the AC run. The bench's residue (``signoff run`` at commit 9b8a02b, on the same cell) lies 0.99 to 1.84 times the sizing's at four corners and 2.09 times at ss_cold, a listed miss, because the bench clears after the pulse and adds a part that is even in the held value.
   * - K5
     - ``make mc`` printed that the row missed its 10 mV and exited 0.
     - moderate
     - It exits 1 on a miss, with a FAIL line.
     - Covered. ``tests/test_mc.py`` runs the command on written sample runs whose worst side is 9.99 and 10.01 mV, with either sign of the mean, and with one sample missing. With the miss's exit code set back to 0 in a copy, the 10.01 mV cases fail.

Pulse bench on the schematic
----------------------------

The ``pulse`` bench printed these figures in ``signoff run`` at commit 9b8a02b, on the schematic without mismatch, after its own trim search. The integral check's figures come from its ``post`` script. The last two rows are the sizing's, from ``make sizing`` at the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``trim_code``
     - 521
     - 519
     - 521
     - 521
     - 521
   * - ``peak_mv``
     - 217.62
     - 250.36
     - 151.78
     - 323.28
     - 184.61
   * - ``inverted_peak_mv``
     - -215.93
     - -250.25
     - -151.46
     - -322.61
     - -185.32
   * - ``peak_early_mv``
     - 217.28
     - 250.29
     - 151.66
     - 322.94
     - 184.79
   * - ``peak_late_mv``
     - 216.11
     - 246.90
     - 150.62
     - 323.05
     - 183.73
   * - ``held_fraction``
     - 0.978
     - 0.982
     - 0.978
     - 0.974
     - 0.969
   * - ``residue_mv``
     - 0.049
     - 0.170
     - 0.033
     - 0.056
     - 0.020
   * - ``supply_ma``
     - 1.829
     - 1.787
     - 1.845
     - 1.797
     - 1.866
   * - ``gain`` (V/s for each V^2)
     - 1.924e11
     - 2.437e11
     - 1.387e11
     - 2.716e11
     - 1.469e11
   * - ``integral_out_mv``
     - 88.0
     - 111.4
     - 62.8
     - 124.9
     - 67.2
   * - ``integral_error_pct``
     - -3.22
     - -3.25
     - -4.14
     - -2.67
     - -3.16
   * - sizing's leaky peak (mV)
     - 220.3
     - 255.4
     - 154.1
     - 327.1
     - 187.5
   * - sizing's 5 uA step overshoot
     - 0.23
     - 0.28
     - 0.26
     - 0.16
     - 0.18

Every pulse row is met on the schematic at every corner, and the least peak is 151.8 mV at ss_hot, a margin of 1.52 over the row. The sizing's leaky peak lies 1.2 to 2.0% above the bench at every corner (P1). At commit b074351, before the CMFB was redrawn (P2), the same bench gave 97.0 mV at ss_hot. At tt the supply is 1.829 mA against the sizing's sum of branches of 1.828 mA, and the gain is 0.97 times the cell's own DC K / (2 C_eff) from the sizing (1.975e11), but 0.56 times the DC transfers' K / (2 C_eff), which ``tests/test_pulse_figures.py`` lists as a miss.
