Design review
=============

This table carries every finding of the design review of the correlator architecture, and the cases of the second review of the plan, into the project. A row names the case that fails, how serious it is, the fix that the design takes, and the test or run that covers it. Where that test is not built yet, the row says so, and the matching ``unbuilt`` or ``nepcorr:spec`` row stays in ``signoff/pending`` until it is.

The correlator, its benches and its sizing code are not built yet, so no row below has been simulated by the project. The failing cases and their figures are those of the reviews, and the second review's cases were checked here by working their arithmetic from the plan's own figures, as each row states.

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
     - Bleed sources carry most of the RF pair's current, so each quad device runs at 30 uA with L of at least 0.5 um. g_o stays under 20 uS and tau_o over 5 ns at every corner.
     - The ``op`` bench's ``tau_o_ns`` held by the own row ``tau_o``, and the narrow reset switch fault on the residue row. Not built yet: ``nepcorr:spec:tau_o*`` and ``unbuilt:fault:reset_switch_width`` stay pending. The quad's long channel is in the ``switch_quad`` cell (L = 0.5 um), which is signed off for DRC, LVS and extraction.
   * - 2
     - The auto-zero stores its correction at V_az = dI / (g_az + g_o), not at zero, and the second clear leaves dI g_o / (g_az + g_o), 34 mV at 3 sigma at tt with the first plan's figures.
     - serious
     - The term is budgeted as dI / (g_az + g_o) (1 - exp(-T_int / tau_o)). Bleeding lowers the raw dI to about 2 uA, g_o to 20 uS, and g_az rises to 1 mS.
     - The LO-only bench at tt with a fixed 6.6 uA source across the outputs, whose ``end_mv`` must match the formula within 20%, then the 30-sample row. Not built yet: ``unbuilt:bench:lo_only`` and ``nepcorr:spec:lo_only_3sigma*``.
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
     - RF common mode 1.2 V, LO common mode 1.45 V, VCM 1.2 V, and a tail without cascode.
     - The ``op`` bench's ``tail_v`` and ``headroom_mv``, held by the own row ``headroom``, and the sizing report's sweep of the RF common mode. Not built yet: ``nepcorr:spec:headroom*`` and ``unbuilt:sizing:correlator``.
   * - 6
     - The reset switch is weak at VCM = 1.0 V, and a 0.40 ns second clear leaves 7.4 mV of the auto-zero voltage.
     - serious
     - VCM = 1.2 V, where about 4 um of PMOS meets 2.9 kOhm. The switch and its dummies count in C_eff, and the second clear lasts 0.80 ns.
     - The pulse bench's residue at ss_cold, and the LO-only bench printing OUTP - OUTN after the auto-zero and the second clear. Not built yet: ``nepcorr:spec:residue*``, ``unbuilt:cell:reset_switch`` and ``unbuilt:bench:lo_only``.
   * - 7
     - CI does not finish within 60 minutes on two cores with 20 s LO-only runs.
     - serious
     - One LO-only run simulates one window from its DC operating point and must stay under 8 s on the extracted netlist. The CI budget is set for two cores.
     - ``signoff run`` on two cores with the time of each step taken from its log. Not built yet, because the benches that dominate the budget are not written. The CI time of each landed run is given in its closing note.
   * - 8
     - The peak budget assumes an ideal integrator, and the first plan reaches 89 mV against 100 mV at ss 85 C.
     - serious
     - The sizing code predicts the peak with a leaky-integrator model and the measured compression, with a margin of 1.5 at the worst corner.
     - The pulse bench at ss_hot, printing ``peak_mv`` beside the sizing code's ideal and leaky predictions. Not built yet: ``unbuilt:bench:pulse`` and ``unbuilt:sizing:correlator``.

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
     - The pulse bench with early and late pulses as well as centred ones, and the LO-only row read at the end of a 5 ns integrate phase. Not built yet: ``unbuilt:bench:pulse``, ``unbuilt:bench:lo_only`` and ``unbuilt:sizing:correlator``, whose pending reasons carry this rule.
   * - S2
     - At lo_ghz = 1.0 the RF tone is at 2 GHz, so the difference tone is at 1 GHz, the LO's own frequency. On a 4 ns record both lie in the fourth bin, and LO feedthrough reads 0 dBc against the difference tone for any circuit. The sum tone at 3 GHz also holds the LO's third harmonic. Held: worked from the stimulus of the plan, and shown in numpy by ``tests/test_tones.py``.
     - serious
     - Each point runs twice, the second time with the RF input inverted. The product tones come from half the difference of the two outputs, and the LO feedthrough from half their sum.
     - ``nepcorr/analysis/tones.py`` separates the two runs, and its tests show that one run cannot. The two-tone bench that uses it is not built yet: ``unbuilt:bench:two_tone``, ``stretch:st_gain_error`` and ``stretch:lo_feedthrough``.
   * - S3
     - The integral check scales the pulse integral by a gain measured with small DC inputs. From the plan's figures, gm_RF = 4.2 mS and gm_LO = 0.54 mS at I_pair = 60 uA give a small-signal K of 18.9 mA/V^2, where the pulse K is 11.5 mA/V^2. The check expects 329 mV, the circuit gives about 190 mV after the leak, and the error of -42% fails the own ±25% row for a correct circuit. DC inputs present during the auto-zero are also cancelled by the loop. Held: the arithmetic follows from the plan's operating point.
     - serious
     - The integral check uses separate pulses small enough not to compress the multiplier, and the DC inputs of the gain measurement are applied only after the auto-zero ends. The ±25% limit stays.
     - The integral check in the pulse bench's post script. Not built yet: ``unbuilt:check:integral`` and ``nepcorr:spec:integral*``, whose pending reasons carry this rule.
