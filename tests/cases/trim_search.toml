# Plants of the trim search: each case sets the plant's parameters and what the search must give.
# gain_mv is the plant's code step, sized_mv the one that the search is told (1.25 mV in every case).

[[case]]
name = "exact_gain_positive_offset"
offset_mv = 120
expect = "converges"

[[case]]
name = "exact_gain_negative_offset"
offset_mv = -120
expect = "converges"

[[case]]
name = "gain_plus_30_percent"
offset_mv = 90
gain_mv = 1.625
expect = "converges"

[[case]]
name = "gain_minus_30_percent"
offset_mv = -90
gain_mv = 0.875
expect = "converges"

[[case]]
name = "gain_minus_50_percent"
offset_mv = 90
gain_mv = 0.625
expect = "converges"
miss_allowed = "a gain half the sized one takes more windows than the four that the search may use"

[[case]]
name = "first_reading_clipped"
offset_mv = 560
rail_mv = 300
expect = "converges"
miss_allowed = "the soft rail compresses the second reading too, so the search needs a fifth window"

[[case]]
name = "first_reading_clipped_hard_rail"
offset_mv = 560
rail_mv = 300
rail_power = 24
expect = "converges"

[[case]]
name = "noise_of_1.5_code_steps"
offset_mv = 70
noise_mv = 1.875
expect = "near"

[[case]]
name = "beyond_range_high"
offset_mv = 900
rail_mv = 400
expect = "code_0"

[[case]]
name = "beyond_range_low"
offset_mv = -900
rail_mv = 400
expect = "code_1023"

[[case]]
name = "missing_measure"
offset_mv = 40
edit = "drop_outn"
expect = "void"

[[case]]
name = "garbled_measure"
offset_mv = 40
edit = "nan_outp"
expect = "void"

[[case]]
name = "gain_plus_70_percent"
offset_mv = -40
gain_mv = 2.125
expect = "converges"
