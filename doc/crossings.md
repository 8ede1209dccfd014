# Crossings

The shortest bench of each block runs once at the crossings of process, passives, supply and
temperature that the locked corners leave out: powerup for the bias, trimsweep for the trim
array and lo2g7 for the LO buffer and gate drive. Each is held to the same rows and limits as
in the sign-off configuration. Every figure is from transistors on the schematic, with the
nominal models and no mismatch samples, so duty_error here is the nominal pair duty error
that sign-off reads over eight samples. CI does not run these benches.

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| ss_hot_bcs | ss | bcs | 1.08 V | 85 C |
| ff_cold_wcs | ff | wcs | 1.32 V | -20 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |

The results below were written by `make crossings` on commit 52409e2,
which runs `signoff sim bench/crossings.toml BENCH -j 2` for each bench and keeps what it printed.

## powerup

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp (transistors) | at most 2 | 1.3696 | us | ff_cold_wcs | 0.51597 | 1.3696 | met on the schematic |
| Bias core current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 1 | 19.465 | uA | ff_cold_wcs | 19.465 | 22.224 | met on the schematic |
| Tail reference current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 20 | 31.255 | uA | ff_cold_wcs | 31.255 | 45.171 | met on the schematic |

```
powerup ss_hot_bcs: power_mw=6.2326, core_ua=20.132, reference_ua=45.171, settle_us=0.57801
powerup ff_cold_wcs: power_mw=6.6325, core_ua=19.465, reference_ua=31.255, settle_us=1.3696
powerup ff_hot_low: power_mw=5.4447, core_ua=22.224, reference_ua=34.621, settle_us=0.51597
row settle, met on the schematic: 1.36956 us (at most 2) at ff_cold_wcs; 3 values from 0.51597 to 1.3696
row startup, met on the schematic: 19.46462 uA (at least 1) at ff_cold_wcs; 3 values from 19.465 to 22.224
row tail_reference_startup, met on the schematic: 31.25513 uA (at least 20) at ff_cold_wcs; 3 values from 31.255 to 45.171
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/powerup/spec
exit status 0
```

## trimsweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate bias trim range each way from the untrimmed code, least gate (transistors, schematic) | at least 20 | 23.939 | mV | ss_hot_bcs | 23.939 | 34.24 | met on the schematic |
| Largest gate bias step between adjacent codes, any gate (transistors, schematic) | at most 1 | 0.71972 | mV | ff_hot_low | 0.44873 | 0.71972 | met on the schematic |
| Smallest gate bias step between adjacent codes, any gate (transistors, schematic) | at least 0 | 0.31422 | mV | ff_cold_wcs | 0.31422 | 0.41402 | met on the schematic |
| Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest (transistors, schematic) | at least 50 | 99.479 | mV | ss_hot_bcs | 99.479 | 171 | met on the schematic |
| Change of the quad current over codes 0 to 127, against the untrimmed code (transistors, schematic) | at most 5 | 2.9404 | % | ff_hot_low | 2.7053 | 2.9404 | met on the schematic |

```
trimsweep ss_hot_bcs: range_mv=23.939, step_max_mv=0.44873, step_min_mv=0.37076, headroom_min_mv=99.479, quad_current_change_pct=2.7053
trimsweep ff_cold_wcs: range_mv=26.43, step_max_mv=0.56184, step_min_mv=0.31422, headroom_min_mv=171, quad_current_change_pct=2.7948
trimsweep ff_hot_low: range_mv=34.24, step_max_mv=0.71972, step_min_mv=0.41402, headroom_min_mv=134.22, quad_current_change_pct=2.9404
row trim_range, met on the schematic: 23.939 mV (at least 20) at ss_hot_bcs; 3 values from 23.939 to 34.24
row trim_step, met on the schematic: 0.71972 mV (at most 1) at ff_hot_low; 3 values from 0.44873 to 0.71972
row trim_monotonic, met on the schematic: 0.314217 mV (at least 0) at ff_cold_wcs; 3 values from 0.31422 to 0.41402
row quad_headroom, met on the schematic: 99.4788 mV (at least 50) at ss_hot_bcs; 3 values from 99.479 to 171
row quad_current_trim, met on the schematic: 2.94041 % (at most 5) at ff_hot_low; 3 values from 2.7053 to 2.9404
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/trimsweep/spec
exit status 0
```

## lo2g7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest pair duty error at 2.7 GHz, nominal models (transistors) | at most 1.5 | 0.018519 | % | ff_cold_wcs | 0.00024381 | 0.018519 | met on the schematic |
| Differential LO at the switch gates at 2.7 GHz, least pair (transistors, schematic) | at least 0.4 | 0.35646 | V | ff_hot_low | 0.35646 | 0.50044 | missed on the schematic |

```
lo2g7 ss_hot_bcs: tail_margin_rest_v=-0.052521, tail_go_per_v=1.87, power_mw=6.3549, stage_ri_v=0.85409, tail_vds_min_v=0.17552, swing_min_v=0.42462, swing_a_v=0.42462, swing_b_v=0.42462, duty_a_pct=50, duty_b_pct=50, duty_error_pct=0.00024381, phase_ok=1
lo2g7 ff_cold_wcs: tail_margin_rest_v=-0.020971, tail_go_per_v=1.5582, power_mw=6.7839, stage_ri_v=0.86242, tail_vds_min_v=0.14495, swing_min_v=0.50044, swing_a_v=0.50044, swing_b_v=0.50044, duty_a_pct=50.019, duty_b_pct=50.019, duty_error_pct=0.018519, phase_ok=1
lo2g7 ff_hot_low: tail_margin_rest_v=-0.078971, tail_go_per_v=3.3611, power_mw=5.6136, stage_ri_v=0.72418, tail_vds_min_v=0.13926, swing_min_v=0.35646, swing_a_v=0.35646, swing_b_v=0.35646, duty_a_pct=50, duty_b_pct=50, duty_error_pct=0.00039, phase_ok=1
row duty_error, met on the schematic: 0.0185189 % (at most 1.5) at ff_cold_wcs; 3 values from 0.00024381 to 0.018519
row lo_swing, missed on the schematic: 0.356463 V (at least 0.4) at ff_hot_low; 3 values from 0.35646 to 0.50044, 1 outside
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/lo2g7/spec
exit status 1
```
