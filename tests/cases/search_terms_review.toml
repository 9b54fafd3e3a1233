# the terms file as first filled from the design review's figures, kept as a fixed input of the tests
# Terms of the start-up search's Monte Carlo (python3 -m clire_meas.search_model), one table a corner, in mV.
# Each term gives its value, whether it is an estimate, and its source. A later step replaces the estimates
# with figures from transistor records.
#
# Sign conventions:
#   d = e_norm - e_cal, so e_cal(c) = e_norm(c) - (d_mv + d_slope_mv * (c - 8)).
#   offset_shift_mv raises the REF that every amplifier needs, over its row-0 line, to latch "REF too high".
#   line_*_mv is a stored-1 data line's level minus the halves' midpoint at the share (negative is below).
#   first_cal_mv and judged_*_mv add to REF in the first calibration or normal read after a write.
#   swap_*_mv raises each amplifier's threshold in a swapped-input read, over the negated offset.

[tt]
step_mv = { value = 7.97, estimate = false, source = "trim_step at tt, trim bench on the extracted array, clean-clone CI of a22a02b" }
half_step_mv = { value = 3.95, estimate = false, source = "design review SR1: PH alone moves e_cal by 3.95 mV (trim bench, tt, no mismatch)" }
d_mv = { value = 5.35, estimate = false, source = "design review SR1: d = 5.1 to 5.6 mV at tt, no mismatch; the middle of that range" }
d_slope_mv = { value = 0.0, estimate = true, source = "the review gives d over 5.1 to 5.6 mV without its order in code, so no slope is taken" }
offset_shift_mv = { value = 3.8, estimate = false, source = "sense_offset_vdd at tt, offset bench (schematic, not the macro's loads, design review RR1); the trim bench's probit centre over 12 samples was +2.2 mV" }
offset_sigma_mv = { value = 16.0, estimate = false, source = "design review SR3: voters' spread 12 to 20 mV a sample (probit over 16), and the centre's 4.0 mV sigma over samples times the square root of 16" }
line_shift_mv = { value = -7.8, estimate = false, source = "design review SR2: mean of the 16 data lines against the halves at the share, nominal" }
line_sigma_mv = { value = 48.0, estimate = true, source = "derived from SR2's row-1 vote of about one vote a code (a total spread near 51 mV a line) less the voters' 16 mV" }
line_shared_sigma_mv = { value = 20.0, estimate = true, source = "derived from SR2's three samples (-12.5, +27 and -27 mV, about 23 mV about the nominal) less the 12 mV that 16 independent lines of 48 mV give" }
first_cal_mv = { value = -0.6, estimate = false, source = "design review SR4: about 0.6 mV; the sign follows the data lines sitting 4 to 5 mV above the halves in that read" }
judged_mean_mv = { value = 2.3, estimate = false, source = "design review SR4 and RR3: the first normal read after a write 0.6 to 4 mV above a later read; the middle of that range" }
judged_sigma_mv = { value = 1.0, estimate = true, source = "the 0.6 to 4 mV range of SR4 read as about 3.4 sigma" }
untrimmed_mean_mv = { value = 7.64, estimate = false, source = "untrimmed_error_mv over the 200 samples of make mismatch (schematic slice, reference bench, a22a02b design)" }
untrimmed_sigma_mv = { value = 1.24, estimate = false, source = "the same 200 samples" }
swap_shift_mv = { value = 1.0, estimate = true, source = "no bench measures a swapped read; taken as a tenth of the systematic offset at ff_hot" }
swap_sigma_mv = { value = 3.0, estimate = true, source = "no bench measures a swapped read; taken as about a fifth of the voters' spread" }

[ss_cold]
step_mv = { value = 7.58, estimate = true, source = "refgen_step at ss_cold, 7.83 mV (signoff sim refgen, schematic), times tt's 7.97 over 8.24 mV" }
half_step_mv = { value = 3.79, estimate = true, source = "refgen_half_step at ss_cold, 0.5007, times the step" }
d_mv = { value = 5.19, estimate = true, source = "the half step plus tt's 1.40 mV of d beyond it" }
d_slope_mv = { value = 0.0, estimate = true, source = "as at tt" }
offset_shift_mv = { value = 1.9, estimate = false, source = "sense_offset_vdd at ss_cold, offset bench (schematic, design review RR1)" }
offset_sigma_mv = { value = 16.0, estimate = true, source = "tt's figure" }
line_shift_mv = { value = -7.8, estimate = true, source = "tt's figure" }
line_sigma_mv = { value = 48.0, estimate = true, source = "tt's figure" }
line_shared_sigma_mv = { value = 20.0, estimate = true, source = "tt's figure" }
first_cal_mv = { value = -0.6, estimate = true, source = "tt's figure" }
judged_mean_mv = { value = 2.3, estimate = true, source = "tt's figure" }
judged_sigma_mv = { value = 1.0, estimate = true, source = "tt's figure" }
untrimmed_mean_mv = { value = 2.83, estimate = true, source = "one nominal read at code 8, signoff sim reference --corner ss_cold --samples 0 (schematic slice)" }
untrimmed_sigma_mv = { value = 1.24, estimate = true, source = "tt's figure" }
swap_shift_mv = { value = 1.0, estimate = true, source = "tt's figure" }
swap_sigma_mv = { value = 3.0, estimate = true, source = "tt's figure" }

[ff_hot]
step_mv = { value = 7.94, estimate = true, source = "refgen_step at ff_hot, 8.21 mV (signoff sim refgen, schematic), times tt's 7.97 over 8.24 mV" }
half_step_mv = { value = 3.97, estimate = true, source = "refgen_half_step at ff_hot, 0.5000, times the step" }
d_mv = { value = 5.37, estimate = true, source = "the half step plus tt's 1.40 mV of d beyond it" }
d_slope_mv = { value = 0.0, estimate = true, source = "as at tt" }
offset_shift_mv = { value = 10.0, estimate = false, source = "sense_offset_vdd at ff_hot, offset bench (schematic, design review RR1)" }
offset_sigma_mv = { value = 16.0, estimate = true, source = "tt's figure" }
line_shift_mv = { value = -7.8, estimate = true, source = "tt's figure" }
line_sigma_mv = { value = 48.0, estimate = true, source = "tt's figure" }
line_shared_sigma_mv = { value = 20.0, estimate = true, source = "tt's figure" }
first_cal_mv = { value = -0.6, estimate = true, source = "tt's figure" }
judged_mean_mv = { value = 2.3, estimate = true, source = "tt's figure" }
judged_sigma_mv = { value = 1.0, estimate = true, source = "tt's figure" }
untrimmed_mean_mv = { value = 12.07, estimate = true, source = "one nominal read at code 8, signoff sim reference --corner ff_hot --samples 0 (schematic slice)" }
untrimmed_sigma_mv = { value = 1.24, estimate = true, source = "tt's figure" }
swap_shift_mv = { value = 1.0, estimate = true, source = "tt's figure" }
swap_sigma_mv = { value = 3.0, estimate = true, source = "tt's figure" }

[sf_cold]
step_mv = { value = 7.16, estimate = true, source = "refgen_step at sf_cold, 7.40 mV (signoff sim refgen, schematic), times tt's 7.97 over 8.24 mV" }
half_step_mv = { value = 3.58, estimate = true, source = "refgen_half_step at sf_cold, 0.4994, times the step" }
d_mv = { value = 4.98, estimate = true, source = "the half step plus tt's 1.40 mV of d beyond it" }
d_slope_mv = { value = 0.0, estimate = true, source = "as at tt" }
offset_shift_mv = { value = 1.3, estimate = false, source = "sense_offset_vdd at sf_cold, offset bench (schematic, design review RR1)" }
offset_sigma_mv = { value = 16.0, estimate = true, source = "tt's figure" }
line_shift_mv = { value = -7.8, estimate = true, source = "tt's figure" }
line_sigma_mv = { value = 48.0, estimate = true, source = "tt's figure" }
line_shared_sigma_mv = { value = 20.0, estimate = true, source = "tt's figure" }
first_cal_mv = { value = -0.6, estimate = true, source = "tt's figure" }
judged_mean_mv = { value = 2.3, estimate = true, source = "tt's figure" }
judged_sigma_mv = { value = 1.0, estimate = true, source = "tt's figure" }
untrimmed_mean_mv = { value = 11.97, estimate = true, source = "one nominal read at code 8, signoff sim reference --corner sf_cold --samples 0 (schematic slice)" }
untrimmed_sigma_mv = { value = 1.24, estimate = true, source = "tt's figure" }
swap_shift_mv = { value = 1.0, estimate = true, source = "tt's figure" }
swap_sigma_mv = { value = 3.0, estimate = true, source = "tt's figure" }

[fs_hot]
step_mv = { value = 7.16, estimate = true, source = "refgen_step at fs_hot, 7.41 mV (signoff sim refgen, schematic), times tt's 7.97 over 8.24 mV; the trim bench's 6.14 mV carries its sweep's scatter (design review SR6)" }
half_step_mv = { value = 3.59, estimate = true, source = "refgen_half_step at fs_hot, 0.5014, times the step" }
d_mv = { value = 4.99, estimate = true, source = "the half step plus tt's 1.40 mV of d beyond it" }
d_slope_mv = { value = 0.0, estimate = true, source = "as at tt" }
offset_shift_mv = { value = 7.0, estimate = false, source = "sense_offset_vdd at fs_hot, offset bench (schematic, design review RR1)" }
offset_sigma_mv = { value = 16.0, estimate = true, source = "tt's figure" }
line_shift_mv = { value = -7.8, estimate = true, source = "tt's figure" }
line_sigma_mv = { value = 48.0, estimate = true, source = "tt's figure" }
line_shared_sigma_mv = { value = 20.0, estimate = true, source = "tt's figure" }
first_cal_mv = { value = -0.6, estimate = true, source = "tt's figure" }
judged_mean_mv = { value = 2.3, estimate = true, source = "tt's figure" }
judged_sigma_mv = { value = 1.0, estimate = true, source = "tt's figure" }
untrimmed_mean_mv = { value = 4.85, estimate = true, source = "one nominal read at code 8, signoff sim reference --corner fs_hot --samples 0 (schematic slice)" }
untrimmed_sigma_mv = { value = 1.24, estimate = true, source = "tt's figure" }
swap_shift_mv = { value = 1.0, estimate = true, source = "tt's figure" }
swap_sigma_mv = { value = 3.0, estimate = true, source = "tt's figure" }
