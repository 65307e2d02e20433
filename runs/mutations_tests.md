# Mutation record of the test suite

Each change below is one line of the project's own code, made in a scratch copy of a
commit and never in the work tree. The copy was unpacked, changed and tested with

```
git archive COMMIT | tar -x -C COPY
cd COPY && python3 -m pytest tests -q -p no:cacheprovider
```

and removed before the next change. Commit 0004147 is the suite before the figure tests,
and commit dd1fa4a holds them. The suite ran with ngspice and PDK_ROOT set, on one core,
in 4 to 6 s a run.

Rows 1a and 1b also change the last comparison of test_iip3_dbm_from_record in
tests/test_twotone.py from exact equality to `pytest.approx(tuple(sides), abs=TOLERANCE_DB)`,
in both commits. At exact equality the swap is caught at 0004147 as well, but only because
the two nearly equal sides of an equal-tone record differ in their last bits. Rows 7a, 7b
and 10 have no check to remove at 0004147, so that column is the unchanged tree.

## 1. The seven changes

The table below lists the changes named for the suite and the result in each commit. A
failed count includes each parametrised case.

| Row | Change | File | 0004147 | dd1fa4a | Failing tests at dd1fa4a |
|---|---|---|---|---|---|
| 1a | tones swapped: `fund_hi, fund_lo, im3_lo, im3_hi = record_amplitudes(` in iip3_from_record | lna/twotone.py | missed | caught, 4 failed | test_twotone.py::test_iip3_sides_of_unequal_tones, test_twotone.py::test_iip3_of_cubic_with_upper_tone_attenuated, test_trim.py::test_levels_of_a_known_record |
| 1b | IM3 bins swapped: `fund_lo, fund_hi, im3_hi, im3_lo = record_amplitudes(` | lna/twotone.py | missed | caught, 3 failed | test_twotone.py::test_iip3_sides_of_unequal_tones, test_trim.py::test_levels_of_a_known_record |
| 2 | S11 worst as the least: `worst.worst(s11_high, "min")` | benches/ac_post.py | missed | caught, 2 failed | test_post.py::test_band_worst_of_codes_and_frequencies |
| 3 | NF worst as the least: `worst.worst(nf_high, "min")` | benches/ac_post.py | missed | caught, 2 failed | test_post.py::test_band_worst_of_codes_and_frequencies |
| 4 | rx gain without its factor 2: `20 * np.log10(amplitude / source)` | benches/rx_post.py | missed | caught, 2 failed | test_post.py::test_rx_gain_of_known_tone, test_post.py::test_rx_printed_names |
| 5a | supply settling from the request: `abs(current_final) * CURRENT_SHARE, request)` | benches/wake_post.py | missed | caught, 2 failed | test_post.py::test_wake_times_from_enable_and_request, test_post.py::test_wake_printed_names |
| 5b | G3 settling from the request: `GATE_VOLTS, request)` | benches/wake_post.py | missed | caught, 2 failed | test_post.py::test_wake_times_from_enable_and_request, test_post.py::test_wake_printed_names |
| 6a | least margin of a role as the most: `min(` made `max(` for `margin_{role}_v` | benches/margin.py | missed | caught, 3 failed | test_margin.py::test_least_margin_of_each_code_role_and_both, test_margin.py::test_printed_names |
| 6b | least margin of both roles as the most: `max(values.values())` for `margin_min_v` | benches/margin.py | missed | caught, 3 failed | test_margin.py::test_least_margin_of_each_code_role_and_both, test_margin.py::test_printed_names |
| 6c | least margin at each code as the most: `min(` made `max(` for the per-code lines | benches/margin.py | missed | caught, 3 failed | test_margin.py::test_least_margin_of_each_code_role_and_both, test_margin.py::test_printed_names |
| 7a | read_bias accepts nan: `if not all(map(math.isfinite, volts)):` made `if False:` | lna/model.py | missed | caught, 2 failed | test_model.py::test_non_answer_in_bias_fails |
| 7b | read_bias accepts a repeated code: `if code in found:` made `if False:` | lna/model.py | missed | caught, 1 failed | test_model.py::test_non_answer_in_bias_fails |

No change of this list is missed at dd1fa4a.

## 2. Further changes

The changes below cover the other readers and worst-case senses that the new tests reach.

| Row | Change | File | 0004147 | dd1fa4a | Failing tests at dd1fa4a |
|---|---|---|---|---|---|
| 8 | gm/ID look-up from the first point: `start = 0` in lookup | lna/gmid.py | missed | caught, 1 failed | test_gmid.py::test_lookup_keeps_to_the_side_above_the_peak |
| 9 | g3 zero searched from the first point: `start = 0` in g3_zero_vgs | lna/gmid.py | missed | caught, 1 failed | test_gmid.py::test_lookup_keeps_to_the_side_above_the_peak |
| 10 | a bench with no sample folders skipped: `if bare:` made `if False:` | benches/mc.py | missed | caught, 1 failed | test_mc.py::test_bench_without_samples_fails |
| 11 | S21 worst as the most: `worst.worst(s21_low, "max")` | benches/ac_post.py | missed | caught, 2 failed | test_post.py::test_band_worst_of_codes_and_frequencies |
| 12 | supply impedance peak as the least: `worst.worst(peak, "min")` | benches/package_post.py | missed | caught, 2 failed | test_post.py::test_supply_worst_peak_centre_and_tank |
| 13 | least VDS over the trim window as the most: `swings[role].max()` | benches/trim.py | missed | caught, 2 failed | test_trim.py::test_envelope_least_vds_and_largest_vdsat |
| 14 | least IIP3 over input levels as the most: `max(held.values())` | benches/trim.py | missed | caught, 2 failed | test_trim.py::test_held_levels |
| 15 | IM3 output from the smaller side: `min(tones[2], tones[3])` | benches/trim.py | missed | caught, 2 failed | test_trim.py::test_levels_of_a_known_record |

## 3. Printed figures

The post scripts of 0004147 and dd1fa4a were run on the run folders of an earlier sign-off
build, at every corner of the ac, package, package_stage, rx and wake benches. The margin
bench was replayed from its ngspice logs of that build at each corner, and the trim bench
from its tt search there, with the model curve held fixed, in the search, TRIM_CODE and
TRIM_POWERS modes. The TRIM_SWEEP, TRIM_TONES and TRIM_ENVELOPE modes were replayed on
synthetic records. Every printed line was the same in both commits. mc.py printed the same table on a synthetic pair
of ac and rx folders, and now fails where one of the folders holds a bench without sample
folders.
