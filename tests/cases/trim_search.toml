# Plants of the trim search: each case sets the plant's parameters and what the search must give.
# The plant's fine step is step_mv (1.25 mV unless set) and its fine steps for each coarse step is ratio
# (50.1 unless set); the search is told only the design's ratio, 50.1. noise_mv is the rms reading noise,
# 2.1 mV for the mean of 32 windows and 5.85 mV for one window at ff_hot. near_mv bounds the true end value
# of the code kept where the readings are noisy. coarse_step asks for a fine search that reaches the end of
# its range and steps the coarse code by one. A gap is a middle carry that steps up by more than the fine
# range, so that no code reads zero and the search must end at the nearer side within ten windows.

[[case]]
name = "exact_step_positive_offset"
offset_mv = 120
expect = "converges"

[[case]]
name = "exact_step_negative_offset"
offset_mv = -120
expect = "converges"

[[case]]
name = "step_plus_40_percent"
offset_mv = 90
step_mv = 1.75
expect = "converges"

[[case]]
name = "step_minus_40_percent"
offset_mv = -90
step_mv = 0.75
expect = "converges"

[[case]]
name = "step_plus_40_percent_large_offset"
offset_mv = -260
step_mv = 1.75
expect = "converges"

[[case]]
name = "step_minus_40_percent_large_offset"
offset_mv = 240
step_mv = 0.75
expect = "converges"

[[case]]
name = "step_minus_50_percent"
offset_mv = 90
step_mv = 0.625
expect = "converges"

[[case]]
name = "step_plus_70_percent"
offset_mv = -40
step_mv = 2.125
expect = "converges"

[[case]]
name = "fine_range_of_1.18_coarse_steps"
offset_mv = 75
ratio = 53.4
expect = "converges"

[[case]]
name = "fine_range_of_1.30_coarse_steps"
offset_mv = -75
ratio = 48.5
expect = "converges"

[[case]]
name = "middle_carry_steps_up"
offset_mv = -12
carry_mv = 25
expect = "converges"

[[case]]
name = "middle_carry_steps_back"
offset_mv = 8
carry_mv = -25
expect = "converges"

[[case]]
name = "middle_carry_leaves_a_gap"
offset_mv = -23
carry_mv = 30
expect = "gap"

[[case]]
name = "middle_carry_steps_up_by_more_than_a_coarse_step"
offset_mv = -10
carry_mv = 30
expect = "converges"

[[case]]
name = "middle_carry_leaves_a_small_gap"
offset_mv = -20
carry_mv = 22
expect = "gap"

[[case]]
name = "zero_at_the_top_of_a_fine_range"
offset_mv = -77.5
expect = "converges"

[[case]]
name = "zero_at_the_bottom_of_a_fine_range"
offset_mv = 61.375
expect = "converges"

[[case]]
name = "first_reading_clipped"
offset_mv = 450
rail_mv = 300
expect = "converges"

[[case]]
name = "first_reading_clipped_past_the_range"
offset_mv = 560
rail_mv = 300
expect = "code_0"

[[case]]
name = "first_reading_clipped_hard_rail"
offset_mv = -450
rail_mv = 300
rail_power = 24
expect = "converges"

[[case]]
name = "coarse_code_one_over_after_a_compressed_slope"
offset_mv = -420
ratio = 48.5
rail_mv = 350
rail_power = 2
expect = "converges"
coarse_step = true

[[case]]
name = "coarse_code_one_under_after_a_compressed_slope"
offset_mv = 300
ratio = 48.5
rail_mv = 350
rail_power = 2
expect = "converges"
coarse_step = true

[[case]]
name = "noise_of_a_32_window_mean"
offset_mv = 70
noise_mv = 2.1
expect = "near"
near_mv = 5

[[case]]
name = "noise_of_a_32_window_mean_negative"
offset_mv = -150
noise_mv = 2.1
expect = "near"
near_mv = 5

[[case]]
name = "noise_of_a_32_window_mean_clipped"
offset_mv = 330
rail_mv = 300
noise_mv = 2.1
expect = "near"
near_mv = 5

[[case]]
name = "noise_of_a_32_window_mean_small_step"
offset_mv = -35
step_mv = 0.75
noise_mv = 2.1
expect = "near"
near_mv = 5

[[case]]
name = "noise_of_one_window"
offset_mv = 110
noise_mv = 5.85
expect = "near"
near_mv = 12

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
