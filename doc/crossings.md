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

The results below were written by `make crossings` on commit b103b88,
which runs `signoff sim bench/crossings.toml BENCH -j 2` for each bench and keeps what it printed.

## powerup

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate biases within 0.5 mV of final, from VDD crossing 1.08 V on a 1 us ramp (transistors) | at most 2 | 1.0691 | us | ff_cold_wcs | 0.54849 | 1.0691 | met on the schematic |
| Bias core current at the end of power-up, showing start-up from the zero-current state (transistors) | at least 1 | 19.464 | uA | ff_cold_wcs | 19.464 | 22.224 | met on the schematic |

```
powerup ss_hot_bcs: power_mw=2.8526, core_ua=20.132, settle_us=0.62372
powerup ff_cold_wcs: power_mw=7.4344, core_ua=19.464, settle_us=1.0691
powerup ff_hot_low: power_mw=4.6165, core_ua=22.224, settle_us=0.54849
row settle, met on the schematic: 1.06909 us (at most 2) at ff_cold_wcs; 3 values from 0.54849 to 1.0691
row startup, met on the schematic: 19.46429 uA (at least 1) at ff_cold_wcs; 3 values from 19.464 to 22.224
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/powerup/spec
exit status 0
```

## trimsweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate bias trim range each way from the untrimmed code, least gate (transistors, schematic) | at least 20 | 23.939 | mV | ss_hot_bcs | 23.939 | 34.24 | met on the schematic |
| Largest gate bias step between adjacent codes, any gate (transistors, schematic) | at most 1 | 0.71972 | mV | ff_hot_low | 0.44874 | 0.71972 | met on the schematic |
| Smallest gate bias step between adjacent codes, any gate (transistors, schematic) | at least 0 | 0.31422 | mV | ff_cold_wcs | 0.31422 | 0.41401 | met on the schematic |
| Least folding-source vsd above its saturation voltage over codes 0 to 127, LO at rest (transistors, schematic) | at least 50 | 99.478 | mV | ss_hot_bcs | 99.478 | 170.99 | met on the schematic |
| Change of the quad current over codes 0 to 127, against the untrimmed code (transistors, schematic) | at most 5 | 2.9405 | % | ff_hot_low | 2.7053 | 2.9405 | met on the schematic |

```
trimsweep ss_hot_bcs: range_mv=23.939, step_max_mv=0.44874, step_min_mv=0.37076, headroom_min_mv=99.478, quad_current_change_pct=2.7053
trimsweep ff_cold_wcs: range_mv=26.43, step_max_mv=0.56183, step_min_mv=0.31422, headroom_min_mv=170.99, quad_current_change_pct=2.7948
trimsweep ff_hot_low: range_mv=34.24, step_max_mv=0.71972, step_min_mv=0.41401, headroom_min_mv=134.21, quad_current_change_pct=2.9405
row trim_range, met on the schematic: 23.9393 mV (at least 20) at ss_hot_bcs; 3 values from 23.939 to 34.24
row trim_step, met on the schematic: 0.719722 mV (at most 1) at ff_hot_low; 3 values from 0.44874 to 0.71972
row trim_monotonic, met on the schematic: 0.314215 mV (at least 0) at ff_cold_wcs; 3 values from 0.31422 to 0.41401
row quad_headroom, met on the schematic: 99.4778 mV (at least 50) at ss_hot_bcs; 3 values from 99.478 to 170.99
row quad_current_trim, met on the schematic: 2.94047 % (at most 5) at ff_hot_low; 3 values from 2.7053 to 2.9405
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/trimsweep/spec
exit status 0
```

## lo2g7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest pair duty error at 2.7 GHz, nominal models (transistors) | at most 1.5 | 0.93032 | % | ff_cold_wcs | 0.0014545 | 0.93032 | met on the schematic |
| Differential LO at the switch gates at 2.7 GHz, least pair (transistors, schematic) | at least 0.4 | 0.68792 | V | ss_hot_bcs | 0.68792 | 0.93606 | met on the schematic |

```
lo2g7 ss_hot_bcs: power_mw=4.2881, swing_min_v=0.68792, swing_a_v=0.68792, swing_b_v=0.68792, duty_a_pct=50.002, duty_b_pct=50.002, duty_error_pct=0.0014545, phase_ok=1
lo2g7 ff_cold_wcs: power_mw=6.8579, swing_min_v=0.93606, swing_a_v=0.93606, swing_b_v=0.93606, duty_a_pct=50.93, duty_b_pct=50.93, duty_error_pct=0.93032, phase_ok=1
lo2g7 ff_hot_low: power_mw=5.1162, swing_min_v=0.70142, swing_a_v=0.70142, swing_b_v=0.70142, duty_a_pct=50.003, duty_b_pct=50.003, duty_error_pct=0.0026033, phase_ok=1
row duty_error, met on the schematic: 0.930322 % (at most 1.5) at ff_cold_wcs; 3 values from 0.0014545 to 0.93032
row lo_swing, met on the schematic: 0.687923 V (at least 0.4) at ss_hot_bcs; 3 values from 0.68792 to 0.93606
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive, laiquad_trim_array; runs in build/crossings/lo2g7/spec
exit status 0
```
