# Crossings

The shortest bench of each block runs once at the crossings of process, passives, supply and
temperature that the locked corners leave out: powerup for the bias, trimsweep for the trim
array and lo2g7 for the LO buffer and gate drive. The ripple bench runs there as well, because
supply rejection rests on the generator sinks, whose headroom the passives move. Each is held
to the same rows and limits as in the sign-off configuration. Every figure is from transistors
with the trim array extracted and the rest of the driver schematic, as in sign-off, with the
nominal models and no mismatch samples, so duty_error here is the nominal pair duty error that
sign-off reads over eight samples. CI does not run these benches.

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| ss_hot_bcs | ss | bcs | 1.08 V | 85 C |
| ss_cold_bcs | ss | bcs | 1.08 V | -20 C |
| ff_cold_wcs | ff | wcs | 1.32 V | -20 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |

The results below were written by `make crossings` on commit 3b77c1d,
which runs `signoff sim bench/crossings.toml BENCH -j 4` for each bench and keeps what it printed.

## powerup

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp (transistors) | at most 2 | 1.3677 | us | ff_cold_wcs | 0.52416 | 1.3677 | met on the schematic |
| Bias core current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 1 | 19.465 | uA | ff_cold_wcs | 19.465 | 25.328 | met on the schematic |
| Tail reference current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 20 | 31.255 | uA | ff_cold_wcs | 31.255 | 46.836 | met on the schematic |

```
powerup ss_hot_bcs: power_mw=6.2326, core_ua=20.132, reference_ua=45.171, settle_us=0.59519
powerup ss_cold_bcs: power_mw=6.4843, core_ua=25.328, reference_ua=46.836, settle_us=0.81921
powerup ff_cold_wcs: power_mw=6.6325, core_ua=19.465, reference_ua=31.255, settle_us=1.3677
powerup ff_hot_low: power_mw=5.4447, core_ua=22.224, reference_ua=34.621, settle_us=0.52416
row settle, met on the schematic: 1.36771 us (at most 2) at ff_cold_wcs; 4 values from 0.52416 to 1.3677
row startup, met on the schematic: 19.46462 uA (at least 1) at ff_cold_wcs; 4 values from 19.465 to 25.328
row tail_reference_startup, met on the schematic: 31.25513 uA (at least 20) at ff_cold_wcs; 4 values from 31.255 to 46.836
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/crossings/powerup/spec
exit status 0
```

## trimsweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate bias trim range each way from the untrimmed code, least gate (transistors, schematic) | at least 20 | 21.352 | mV | ss_cold_bcs | 21.352 | 34.24 | met on the schematic |
| Largest gate bias step between adjacent codes, any gate (transistors, schematic) | at most 1 | 0.71972 | mV | ff_hot_low | 0.39821 | 0.71972 | met on the schematic |
| Smallest gate bias step between adjacent codes, any gate (transistors, schematic) | at least 0 | 0.31245 | mV | ss_cold_bcs | 0.31245 | 0.41402 | met on the schematic |
| Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest (transistors, schematic) | at least 50 | 99.479 | mV | ss_hot_bcs | 99.479 | 171 | met on the schematic |
| Change of the quad current over codes 0 to 127, against the untrimmed code (transistors, schematic) | at most 5 | 3.014 | % | ss_cold_bcs | 2.7053 | 3.014 | met on the schematic |

```
trimsweep ss_hot_bcs: range_mv=23.939, step_max_mv=0.44873, step_min_mv=0.37076, headroom_min_mv=99.479, quad_current_change_pct=2.7053
trimsweep ss_cold_bcs: range_mv=21.352, step_max_mv=0.39821, step_min_mv=0.31245, headroom_min_mv=125.84, quad_current_change_pct=3.014
trimsweep ff_cold_wcs: range_mv=26.43, step_max_mv=0.56184, step_min_mv=0.31422, headroom_min_mv=171, quad_current_change_pct=2.7948
trimsweep ff_hot_low: range_mv=34.24, step_max_mv=0.71972, step_min_mv=0.41402, headroom_min_mv=134.22, quad_current_change_pct=2.9404
row trim_range, met on the schematic: 21.3515 mV (at least 20) at ss_cold_bcs; 4 values from 21.352 to 34.24
row trim_step, met on the schematic: 0.719721 mV (at most 1) at ff_hot_low; 4 values from 0.39821 to 0.71972
row trim_monotonic, met on the schematic: 0.312454 mV (at least 0) at ss_cold_bcs; 4 values from 0.31245 to 0.41402
row quad_headroom, met on the schematic: 99.4788 mV (at least 50) at ss_hot_bcs; 4 values from 99.479 to 171
row quad_current_trim, met on the schematic: 3.01399 % (at most 5) at ss_cold_bcs; 4 values from 2.7053 to 3.014
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/crossings/trimsweep/spec
exit status 0
```

## lo2g7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest pair duty error at 2.7 GHz, nominal models (transistors) | at most 1.5 | 0.018695 | % | ff_cold_wcs | 0.00011671 | 0.018695 | met on the schematic |
| Differential LO at the switch gates at 2.7 GHz, least pair (transistors, schematic) | at least 0.4 | 0.35646 | V | ff_hot_low | 0.35646 | 0.50044 | missed on the schematic |

```
lo2g7 ss_hot_bcs: tail_margin_rest_v=-0.052521, tail_go_per_v=1.87, power_mw=6.3549, stage_ri_v=0.85409, tail_vds_min_v=0.17552, swing_min_v=0.42462, swing_a_v=0.42462, swing_b_v=0.42462, duty_a_pct=50, duty_b_pct=50, duty_error_pct=0.00011671, phase_ok=1
lo2g7 ss_cold_bcs: tail_margin_rest_v=0.0024707, tail_go_per_v=0.88886, power_mw=6.5891, stage_ri_v=0.87917, tail_vds_min_v=0.1773, swing_min_v=0.47518, swing_a_v=0.47518, swing_b_v=0.47518, duty_a_pct=50.001, duty_b_pct=50.001, duty_error_pct=0.00049241, phase_ok=1
lo2g7 ff_cold_wcs: tail_margin_rest_v=-0.020971, tail_go_per_v=1.5582, power_mw=6.7839, stage_ri_v=0.86242, tail_vds_min_v=0.14495, swing_min_v=0.50044, swing_a_v=0.50044, swing_b_v=0.50044, duty_a_pct=50.019, duty_b_pct=50.019, duty_error_pct=0.018695, phase_ok=1
lo2g7 ff_hot_low: tail_margin_rest_v=-0.078971, tail_go_per_v=3.3611, power_mw=5.6136, stage_ri_v=0.72418, tail_vds_min_v=0.13926, swing_min_v=0.35646, swing_a_v=0.35646, swing_b_v=0.35646, duty_a_pct=50, duty_b_pct=50, duty_error_pct=0.00016783, phase_ok=1
row duty_error, met on the schematic: 0.018695 % (at most 1.5) at ff_cold_wcs; 4 values from 0.00011671 to 0.018695
row lo_swing, missed on the schematic: 0.356463 V (at least 0.4) at ff_hot_low; 4 values from 0.35646 to 0.50044, 1 outside
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/crossings/lo2g7/spec
exit status 1
```

## ripple

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gate bias moved by 10 mV 10 MHz VDD ripple, codes 0 and 127 (transistors, extracted array) | at most 0.1 | 0.54589 | mV | ss_hot_bcs | 0.059893 | 0.54589 | missed on the schematic |
| Pair duty error that the skewed 2.7 GHz run of the ripple bench puts at the gates, least pair (transistors) | at least 1.5 | 1.8645 | % | ff_cold_wcs | 1.8645 | 3.4679 | met on the schematic |
| Drift of the differential gate bias over the ripple bench's record, worst pair and run (transistors) | at most 0.1 | 0.47286 | mV | ss_hot_bcs | 0.0095409 | 0.47286 | missed on the schematic |

```
ripple ss_hot_bcs: power_mw=6.353, skew_ps=81.481, bias_shift_mv=0.54589, bias_shift_1g_mv=0.5423, bias_shift_2g7_mv=0.54589, bias_shift_rest_mv=0.54208, drift_mv=0.47286, drift_1g_mv=0.45299, drift_2g7_mv=0.47286, drift_rest_mv=0.46584, duty_error_1g_pct=0.10153, duty_error_2g7_pct=3.352
ripple ss_cold_bcs: power_mw=6.5832, skew_ps=81.481, bias_shift_mv=0.49288, bias_shift_1g_mv=0.46742, bias_shift_2g7_mv=0.49288, bias_shift_rest_mv=0.46588, drift_mv=0.44117, drift_1g_mv=0.43276, drift_2g7_mv=0.4372, drift_rest_mv=0.44117, duty_error_1g_pct=0.081058, duty_error_2g7_pct=3.0114
ripple ff_cold_wcs: power_mw=6.9246, skew_ps=81.481, bias_shift_mv=0.069583, bias_shift_1g_mv=0.015423, bias_shift_2g7_mv=0.069583, bias_shift_rest_mv=0.010279, drift_mv=0.0095409, drift_1g_mv=0.006472, drift_2g7_mv=0.0095409, drift_rest_mv=0.0092715, duty_error_1g_pct=0.064786, duty_error_2g7_pct=1.8645
ripple ff_hot_low: power_mw=5.6923, skew_ps=81.481, bias_shift_mv=0.059893, bias_shift_1g_mv=0.052559, bias_shift_2g7_mv=0.059893, bias_shift_rest_mv=0.053879, drift_mv=0.056453, drift_1g_mv=0.051497, drift_2g7_mv=0.043645, drift_rest_mv=0.056453, duty_error_1g_pct=0.14109, duty_error_2g7_pct=3.4679
row ripple_bias, missed on the schematic: 0.545894 mV (at most 0.1) at ss_hot_bcs; 4 values from 0.059893 to 0.54589, 2 outside
row ripple_duty, met on the schematic: 1.86451 % (at least 1.5) at ff_cold_wcs; 4 values from 1.8645 to 3.4679
row ripple_drift, missed on the schematic: 0.472859 mV (at most 0.1) at ss_hot_bcs; 4 values from 0.0095409 to 0.47286, 2 outside
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/crossings/ripple/spec
exit status 1
```
