# Offset in operation

The trim nulls each pair's offset with the LO at rest. This run applies the trimmed codes of
each of the eight typical mismatch samples, starts the LO at 1 GHz and reads each pair's
LO-period-averaged differential drain current at those codes and at one code step of each
pair. voff_running is the worse pair's offset, the current divided by its sensitivity to a
code step. The trim on the offset in operation comes with the third release. CI does not run
this bench, because three LO transients a sample take most of the trim bench's time.

The results below were written by `make running` on commit b103b88,
which runs `signoff sim bench/running.toml trim_running -j 4` and keeps what it printed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual Voff after trim with the LO at rest, worst pair (transistors) | at most 1 | 0.099978 | mV | tt sample 2 | 0.0050372 | 0.099978 | met on the schematic |
| Offset in operation on the trimmed codes, LO at 1 GHz, worst pair (transistors) | no limit | 6.2686 | mV | tt sample 1 | 1.0491 | 6.2686 | measured on the schematic (stretch) |

```
trim_running tt mismatch: draw_runs=2, code1=7..74(sigma 23.2), code2=6..73(sigma 20.4), code3=24..91(sigma 18.5), code4=25..94(sigma 22.1), voff_before_a_mv=-7.6331..2.5472(sigma 3.36), voff_before_b_mv=-9.4375..5.6238(sigma 4.88), voff_before_mv=1.1008..9.4375(sigma 2.85), residual_a_mv=-0.0060793..0.099978(sigma 0.0355), residual_b_mv=-0.0055769..0.015068(sigma 0.00782), residual_mv=0.0050372..0.099978(sigma 0.0325), model_gate_error_mv=0.00099514..0.0040573(sigma 0.000975), voff_running_a_mv=-5.2424..3.7429(sigma 3.23), voff_running_b_mv=-6.2686..1.2355(sigma 2.4), voff_running_mv=1.0491..6.2686(sigma 1.83)
row residual_voff, met on the schematic: 0.099978 mV (at most 1) at tt sample 2; 8 values from 0.0050372 to 0.099978
row voff_running, measured on the schematic: 6.2686 mV (no limit) at tt sample 1; 8 values from 1.0491 to 6.2686
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/running/trim_running/spec
exit status 0
```
