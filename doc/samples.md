# Trim over mismatch samples

The trim bench runs at tt on 100 fixed-seed mismatch samples of the driver (sample n draws with seed n), with the trim array extracted and the rest of the driver schematic. voff_before_mv is the worse pair's offset at the untrimmed code 54 and residual_mv the worse pair's offset on the trimmed codes. Both are taken with the LO running at 1 GHz, and the figures named static with the LO at rest. The worst of each figure is the value of largest magnitude, with its sign. CI does not run this bench.

The results below were written by `make samples` on commit 52409e2, which runs `signoff sim signoff/laiquad.toml trim --corner tt --samples 100 -j 4 --out build/samples`. The run folder was build/samples.

100 of 100 samples printed their figures.

| Figure | Worst | Worst sample | Mean | Sigma |
|---|---|---|---|---|
| voff_before_a_mv | 17.1 | 93 | 1.16 | 5.41 |
| voff_before_b_mv | 17.1 | 16 | 0.0386 | 5.66 |
| voff_before_mv | 17.1 | 16 | 6.01 | 3.63 |
| residual_a_mv | 0.219 | 29 | 0.0192 | 0.0884 |
| residual_b_mv | 0.229 | 40 | 0.0186 | 0.0767 |
| residual_mv | 0.229 | 40 | 0.0851 | 0.0572 |
| voff_before_static_a_mv | 13.9 | 93 | 0.865 | 4.32 |
| voff_before_static_b_mv | 14.3 | 16 | 0.4 | 4.35 |
| voff_before_static_mv | 14.3 | 16 | 4.81 | 2.81 |
| residual_static_a_mv | 4.92 | 26 | -0.286 | 1.91 |
| residual_static_b_mv | 5.02 | 10 | 0.378 | 2.11 |
| residual_static_mv | 5.02 | 10 | 2.1 | 1.21 |
| record_drift_mv | 0.0291 | 93 | 0.0135 | 0.00597 |
| model_gate_error_mv | 0.00439 | 49 | 0.00177 | 0.000825 |

What signoff printed:

```
trim tt mismatch: draw_runs=10..14(sigma 1.28), code1=34..71(sigma 6.76), code2=40..71(sigma 6.19), code3=39..71(sigma 6.79), code4=39..76(sigma 6.6), voff_before_a_mv=-14.266..17.08(sigma 5.41), voff_before_b_mv=-12.59..17.12(sigma 5.66), voff_before_mv=0.56414..17.12(sigma 3.63), residual_a_mv=-0.19732..0.21929(sigma 0.0884), residual_b_mv=-0.16622..0.22855(sigma 0.0767), residual_mv=0.0031605..0.22855(sigma 0.0572), voff_before_static_a_mv=-9.3008..13.903(sigma 4.32), voff_before_static_b_mv=-10.589..14.291(sigma 4.35), voff_before_static_mv=0.16949..14.291(sigma 2.81), residual_static_a_mv=-4.5638..4.9213(sigma 1.91), residual_static_b_mv=-4.7485..5.0174(sigma 2.11), residual_static_mv=0.092627..5.0174(sigma 1.21), sensitivity_aa_ma_per_v=-1.4177..-1.3682(sigma 0.0111), sensitivity_ab_ma_per_v=0.36237..0.38507(sigma 0.00511), sensitivity_ba_ma_per_v=0.3479..0.39826(sigma 0.00928), sensitivity_bb_ma_per_v=-1.4123..-1.3438(sigma 0.0144), record_drift_mv=0.0016138..0.02908(sigma 0.00597), model_gate_error_mv=0.00043787..0.0043896(sigma 0.000825)
row residual_voff_typical, met on the schematic: 0.22855 mV (at most 1) at tt sample 40; 100 values from 0.0031605 to 0.22855
row residual_voff, met on the schematic: 0.22855 mV (at most 1) at tt sample 40; 100 values from 0.0031605 to 0.22855
row voff_untrimmed, measured on the schematic: 7.1438 mV (no limit) at tt sample 1; 100 values from 0.56414 to 17.12
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/samples/spec
exit status 0
```
