# ideal amplifiers and lines, and d equal to half a step, so every detector must land on the best code;
# the untrimmed error spreads far enough to reach most codes

[tt]
step_mv = { value = 8, estimate = false, source = "forced for the test" }
half_step_mv = { value = 4, estimate = false, source = "forced for the test" }
d_mv = { value = 4, estimate = false, source = "forced for the test" }
d_slope_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
line_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shared_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
first_cal_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_mean_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
untrimmed_mean_mv = { value = 3, estimate = false, source = "forced for the test" }
untrimmed_sigma_mv = { value = 20, estimate = false, source = "forced for the test" }
swap_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
swap_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }

[ss_cold]
step_mv = { value = 7.6, estimate = false, source = "forced for the test" }
half_step_mv = { value = 3.8, estimate = false, source = "forced for the test" }
d_mv = { value = 3.8, estimate = false, source = "forced for the test" }
d_slope_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
line_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shared_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
first_cal_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_mean_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
untrimmed_mean_mv = { value = 3, estimate = false, source = "forced for the test" }
untrimmed_sigma_mv = { value = 20, estimate = false, source = "forced for the test" }
swap_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
swap_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }

[ff_hot]
step_mv = { value = 8, estimate = false, source = "forced for the test" }
half_step_mv = { value = 4, estimate = false, source = "forced for the test" }
d_mv = { value = 4, estimate = false, source = "forced for the test" }
d_slope_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
line_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shared_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
first_cal_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_mean_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
untrimmed_mean_mv = { value = 3, estimate = false, source = "forced for the test" }
untrimmed_sigma_mv = { value = 20, estimate = false, source = "forced for the test" }
swap_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
swap_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }

[sf_cold]
step_mv = { value = 7.2, estimate = false, source = "forced for the test" }
half_step_mv = { value = 3.6, estimate = false, source = "forced for the test" }
d_mv = { value = 3.6, estimate = false, source = "forced for the test" }
d_slope_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
line_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shared_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
first_cal_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_mean_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
untrimmed_mean_mv = { value = 3, estimate = false, source = "forced for the test" }
untrimmed_sigma_mv = { value = 20, estimate = false, source = "forced for the test" }
swap_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
swap_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }

[fs_hot]
step_mv = { value = 7.2, estimate = false, source = "forced for the test" }
half_step_mv = { value = 3.6, estimate = false, source = "forced for the test" }
d_mv = { value = 3.6, estimate = false, source = "forced for the test" }
d_slope_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
offset_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
line_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
line_shared_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
first_cal_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_mean_mv = { value = 0, estimate = false, source = "forced for the test" }
judged_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
untrimmed_mean_mv = { value = 3, estimate = false, source = "forced for the test" }
untrimmed_sigma_mv = { value = 20, estimate = false, source = "forced for the test" }
swap_shift_mv = { value = 0, estimate = false, source = "forced for the test" }
swap_sigma_mv = { value = 0, estimate = false, source = "forced for the test" }
