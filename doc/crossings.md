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

The results below were written by `make crossings` on commit 41efa17,
which runs `signoff sim bench/crossings.toml BENCH -j 2` for each bench and keeps what it printed.

## powerup

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp (transistors) | at most 2 | 1.0876 | us | ff_cold_wcs | 0.56872 | 1.0876 | met on the schematic |
| Bias core current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 1 | 19.465 | uA | ff_cold_wcs | 19.465 | 22.224 | met on the schematic |

```
powerup ss_hot_bcs: power_mw=2.807, core_ua=20.132, settle_us=0.63488
powerup ff_cold_wcs: power_mw=7.3801, core_ua=19.465, settle_us=1.0876
powerup ff_hot_low: power_mw=4.5654, core_ua=22.224, settle_us=0.56872
row settle, met on the schematic: 1.08764 us (at most 2) at ff_cold_wcs; 3 values from 0.56872 to 1.0876
row startup, met on the schematic: 19.46455 uA (at least 1) at ff_cold_wcs; 3 values from 19.465 to 22.224
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/powerup/spec
exit status 0
```

## trimsweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate bias trim range each way from the untrimmed code, least gate (transistors, schematic) | at least 20 | 16.261 | mV | ss_hot_bcs | 16.261 | 28.519 | missed on the schematic |
| Largest gate bias step between adjacent codes, any gate (transistors, schematic) | at most 1 | 0.5667 | mV | ff_hot_low | 0.31202 | 0.5667 | met on the schematic |
| Smallest gate bias step between adjacent codes, any gate (transistors, schematic) | at least 0 | 0.2671 | mV | ss_hot_bcs | 0.2671 | 0.36903 | met on the schematic |
| Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest (transistors, schematic) | at least 50 | 117.19 | mV | ss_hot_bcs | 117.19 | 160.21 | met on the schematic |
| Change of the quad current over codes 0 to 127, against the untrimmed code (transistors, schematic) | at most 5 | 2.9166 | % | ff_cold_wcs | 1.7752 | 2.9166 | met on the schematic |

```
trimsweep ss_hot_bcs: range_mv=16.261, step_max_mv=0.31202, step_min_mv=0.2671, headroom_min_mv=117.19, quad_current_change_pct=1.7752
trimsweep ff_cold_wcs: range_mv=24.87, step_max_mv=0.52905, step_min_mv=0.29514, headroom_min_mv=137.01, quad_current_change_pct=2.9166
trimsweep ff_hot_low: range_mv=28.519, step_max_mv=0.5667, step_min_mv=0.36903, headroom_min_mv=160.21, quad_current_change_pct=2.3744
row trim_range, missed on the schematic: 16.2606 mV (at least 20) at ss_hot_bcs; 3 values from 16.261 to 28.519, 1 outside
row trim_step, met on the schematic: 0.566701 mV (at most 1) at ff_hot_low; 3 values from 0.31202 to 0.5667
row trim_monotonic, met on the schematic: 0.2671 mV (at least 0) at ss_hot_bcs; 3 values from 0.2671 to 0.36903
row quad_headroom, met on the schematic: 117.194 mV (at least 50) at ss_hot_bcs; 3 values from 117.19 to 160.21
row quad_current_trim, met on the schematic: 2.91662 % (at most 5) at ff_cold_wcs; 3 values from 1.7752 to 2.9166
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/trimsweep/spec
exit status 1
```

## lo2g7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest pair duty error at 2.7 GHz, nominal models (transistors) | at most 1.5 | 0.92699 | % | ff_cold_wcs | 0.0013996 | 0.92699 | met on the schematic |
| Differential LO at the switch gates at 2.7 GHz, least pair (transistors, schematic) | at least 0.4 | 0.68746 | V | ss_hot_bcs | 0.68746 | 0.93783 | met on the schematic |

```
lo2g7 ss_hot_bcs: power_mw=4.2432, swing_min_v=0.68746, swing_a_v=0.68746, swing_b_v=0.68746, duty_a_pct=50.001, duty_b_pct=50.001, duty_error_pct=0.0013996, phase_ok=1
lo2g7 ff_cold_wcs: power_mw=6.7983, swing_min_v=0.93783, swing_a_v=0.93783, swing_b_v=0.93783, duty_a_pct=50.927, duty_b_pct=50.927, duty_error_pct=0.92699, phase_ok=1
lo2g7 ff_hot_low: power_mw=5.0677, swing_min_v=0.69997, swing_a_v=0.69997, swing_b_v=0.69997, duty_a_pct=50.002, duty_b_pct=50.002, duty_error_pct=0.0025272, phase_ok=1
row duty_error, met on the schematic: 0.926994 % (at most 1.5) at ff_cold_wcs; 3 values from 0.0013996 to 0.92699
row lo_swing, met on the schematic: 0.68746 V (at least 0.4) at ss_hot_bcs; 3 values from 0.68746 to 0.93783
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/lo2g7/spec
exit status 0
```
