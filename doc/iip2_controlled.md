# Two-tone IIP2 on transistors: controlled

The mixer load's transconductor takes two tones at 1.01 and 1.0103 GHz, each from a differential
source of 50 ohm with -10 dBm available, while the whole driver runs the LO at 1 GHz. The load is
the variant bench/mixer_load_rf.spice, which adds only the rf input and probes, so a mismatch
draw is the one the trim bench sees. Each state runs twice, with both tones in one sign and then
in the other, 0.5 us to settle and then one whole period of the 300 kHz IM2. Half the sum of the
two IF outputs (out+ minus out-) holds the even-order products alone and half the difference the
odd ones, so the 10 MHz tone and IM3 cannot leak into the IM2 reading. Both are averaged over each
LO period before their spectra are read. IIP2 is the available power of each tone plus the ratio
of the 10 MHz tone to the 300 kHz IM2; the IM2 phasor (re, im) counts its phase from the tones'
start. The offsets in operation of each state come from the trim bench's running measurement,
and the model's figure comes from them, with its parameters taken from block runs of the same
corner.

Nominal devices run at code 54 on every gate (floor), and with g1 moved seven codes up and down
(step_up, step_down), which moves pair A's offset in operation by about 3 mV each way while pair B
stays at balance. The load case puts the draw of mismatch sample 1 (seed 1) on the mixer load's
transconductor, its bias, its folding sources and the IF loads and capacitors, and leaves the quad
and the driver nominal: the run reads the drawn terms from an operating point of sample 1 and sets
them with alter, and each two-tone run of that case reads them back and must find them equal. The
quad case does the same with sample 1's draw on the four switches alone, and runs at the codes of
its own trim on the offsets in operation.

The results below were written by `make iip2_controlled` on commit eea849e,
which runs `signoff sim bench/iip2_controlled.toml iip2 -j 2` with IIP2_JOBS=8 and keeps what it printed.
The two-tone records named in the lines reused_... below were not run again: each was copied
from the run of make iip2_controlled on commit 1d2a982 (wall time 3024 s with IIP2_JOBS=4), which itself ran only the quad case and copied the floor, step and load records from the run of make iip2_controlled on commit 8c6631e (wall time 3188 s with IIP2_JOBS=8), after this run checked that the deck there and every file it
includes are the same as its own. Every other deck ran here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-tone IIP2 with nominal devices at code 54 on every gate, tones 1.01 and 1.0103 GHz, LO 1 GHz (transistors) | no limit | 127.7 | dBm | tt | 127.7 | 127.7 | measured on the schematic (stretch) |
| Two-tone IIP2 with nominal devices and g1 seven codes up (transistors) | no limit | 82.67 | dBm | tt | 82.67 | 82.67 | measured on the schematic (stretch) |
| Two-tone IIP2 with nominal devices and g1 seven codes down (transistors) | no limit | 81.65 | dBm | tt | 81.65 | 81.65 | measured on the schematic (stretch) |
| Two-tone IIP2 with mismatch sample 1 on the transconductor, folding sources and IF loads alone (transistors) | no limit | 66.1 | dBm | tt | 66.1 | 66.1 | measured on the schematic (stretch) |
| IF IM2 per mV of pair A's offset in operation, from the two code steps (transistors) | no limit | 0.2736 | uV/mV | tt | 0.2736 | 0.2736 | measured on the schematic (stretch) |
| IIP2 the model predicts from the floor's offsets in operation (model) | no limit | 166.3 | dBm | tt | 166.3 | 166.3 | measured on the schematic (stretch) |
| IIP2 the model predicts with g1 seven codes up (model) | no limit | 80.2 | dBm | tt | 80.2 | 80.2 | measured on the schematic (stretch) |
| IIP2 the model predicts with g1 seven codes down (model) | no limit | 79.7 | dBm | tt | 79.7 | 79.7 | measured on the schematic (stretch) |
| IIP2 the model predicts with sample 1's mismatch on the load alone (model) | no limit | 68.56 | dBm | tt | 68.56 | 68.56 | measured on the schematic (stretch) |
| IF IM2 per mV of pair A's offset in operation (model) | no limit | 0.3526 | uV/mV | tt | 0.3526 | 0.3526 | measured on the schematic (stretch) |
| Two-tone IIP2 with mismatch sample 1 on the switching quad alone, at the codes of its trim on the offsets (transistors) | no limit | 86.83 | dBm | tt | 86.83 | 86.83 | measured on the schematic (stretch) |
| IIP2 the model predicts with sample 1's mismatch on the quad alone, from its offsets in operation (model) | no limit | 106.2 | dBm | tt | 106.2 | 106.2 | measured on the schematic (stretch) |

```
iip2 tt: lo_slope_v_per_ns=9.092, switch_gm_ms=15.38, source_cap_ff=499.3, transconductor_g1_ms=1.562, transconductor_g2_ma_per_v2=0.6294, transconductor_gm_slope_per_v=0.07312, transconductor_g2_slope_ma_per_v3=0.1052, transconductor_rf_ms=0.7664, load_ohm=209.9, node_follow=0.7303, node_cross=0.0545, load_mismatch_ohm=0.7385, load_mismatch_percent=0.3936, reused_floor_plus=1, reused_floor_minus=1, reused_step_up_plus=1, reused_step_up_minus=1, reused_step_down_plus=1, reused_step_down_minus=1, reused_load_plus=1, reused_load_minus=1, reused_quad_plus=1, reused_quad_minus=1, tone_dbm=-10, step_codes=7, quad_code1=54, quad_code2=47, quad_code3=44, quad_code4=57, voff_running_floor_a_mv=-0.0086222 and 109 more
row floor, measured on the schematic: 127.7 dBm (no limit) at tt
row step_up, measured on the schematic: 82.67 dBm (no limit) at tt
row step_down, measured on the schematic: 81.65 dBm (no limit) at tt
row load, measured on the schematic: 66.1 dBm (no limit) at tt
row im2_slope, measured on the schematic: 0.2736 uV/mV (no limit) at tt
row model_floor, measured on the schematic: 166.3 dBm (no limit) at tt
row model_step_up, measured on the schematic: 80.2 dBm (no limit) at tt
row model_step_down, measured on the schematic: 79.7 dBm (no limit) at tt
row model_load, measured on the schematic: 68.56 dBm (no limit) at tt
row model_im2_slope, measured on the schematic: 0.3526 uV/mV (no limit) at tt
row quad, measured on the schematic: 86.83 dBm (no limit) at tt
row model_quad, measured on the schematic: 106.2 dBm (no limit) at tt
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/iip2_controlled/iip2/spec
exit status 0
wall time 175 s with IIP2_JOBS=8
```

Every figure the run printed (its command.log):

```
lo_slope_v_per_ns = 9.092
switch_gm_ms = 15.38
source_cap_ff = 499.3
transconductor_g1_ms = 1.562
transconductor_g2_ma_per_v2 = 0.6294
transconductor_gm_slope_per_v = 0.07312
transconductor_g2_slope_ma_per_v3 = 0.1052
transconductor_rf_ms = 0.7664
load_ohm = 209.9
node_follow = 0.7303
node_cross = 0.0545
load_mismatch_ohm = 0.7385
load_mismatch_percent = 0.3936
reused_floor_plus = 1
reused_floor_minus = 1
reused_step_up_plus = 1
reused_step_up_minus = 1
reused_step_down_plus = 1
reused_step_down_minus = 1
reused_load_plus = 1
reused_load_minus = 1
reused_quad_plus = 1
reused_quad_minus = 1
tone_dbm = -10
step_codes = 7
quad_code1 = 54
quad_code2 = 47
quad_code3 = 44
quad_code4 = 57
voff_running_floor_a_mv = -0.0086222
voff_running_floor_b_mv = 0.008717
fundamental_floor_mv = 36.005
second_tone_floor_mv = 35.988
im3_floor_dbc = -33.56
even_floor_300khz_uv = 0.004702
even_floor_600khz_uv = 0.001281
even_floor_900khz_uv = 0.003779
even_floor_1200khz_uv = 0.001325
even_floor_1500khz_uv = 0.005376
even_floor_1800khz_uv = 0.002743
even_floor_2100khz_uv = 0.00256
even_floor_2400khz_uv = 0.003521
even_floor_2700khz_uv = 0.0007685
even_floor_3000khz_uv = 0.003558
im2_floor_re_uv = -0.004364
im2_floor_im_uv = -0.001752
iip2_floor_dbm = 127.7
model_iip2_floor_dbm = 166.3
model_im2_floor_uv = 5.501e-05
voff_running_step_up_a_mv = 3.1888
voff_running_step_up_b_mv = 0.0085333
fundamental_step_up_mv = 36.006
second_tone_step_up_mv = 35.99
im3_step_up_dbc = -33.56
even_step_up_300khz_uv = 0.837
even_step_up_600khz_uv = 0.05341
even_step_up_900khz_uv = 0.2032
even_step_up_1200khz_uv = 0.1519
even_step_up_1500khz_uv = 0.1
even_step_up_1800khz_uv = 0.1293
even_step_up_2100khz_uv = 0.1777
even_step_up_2400khz_uv = 0.03786
even_step_up_2700khz_uv = 0.08823
even_step_up_3000khz_uv = 0.01939
im2_step_up_re_uv = -0.8278
im2_step_up_im_uv = -0.124
iip2_step_up_dbm = 82.67
model_iip2_step_up_dbm = 80.2
model_im2_step_up_uv = 1.113
voff_running_step_down_a_mv = -3.31
voff_running_step_down_b_mv = 0.0084493
fundamental_step_down_mv = 36.003
second_tone_step_down_mv = 35.987
im3_step_down_dbc = -33.55
even_step_down_300khz_uv = 0.9412
even_step_down_600khz_uv = 0.02836
even_step_down_900khz_uv = 0.09536
even_step_down_1200khz_uv = 0.08315
even_step_down_1500khz_uv = 0.06971
even_step_down_1800khz_uv = 0.07702
even_step_down_2100khz_uv = 0.1058
even_step_down_2400khz_uv = 0.07759
even_step_down_2700khz_uv = 0.09447
even_step_down_3000khz_uv = 0.04604
im2_step_down_re_uv = 0.9327
im2_step_down_im_uv = 0.126
iip2_step_down_dbm = 81.65
model_iip2_step_down_dbm = 79.7
model_im2_step_down_uv = 1.179
voff_running_load_a_mv = 0.1004
voff_running_load_b_mv = 0.11837
fundamental_load_mv = 36.032
second_tone_load_mv = 36.016
im3_load_dbc = -33.57
even_load_300khz_uv = 5.643
even_load_600khz_uv = 0.05296
even_load_900khz_uv = 0.03176
even_load_1200khz_uv = 0.02089
even_load_1500khz_uv = 0.02482
even_load_1800khz_uv = 0.02886
even_load_2100khz_uv = 0.00455
even_load_2400khz_uv = 0.02946
even_load_2700khz_uv = 0.03217
even_load_3000khz_uv = 0.01143
im2_load_re_uv = -5.643
im2_load_im_uv = -0.003735
iip2_load_dbm = 66.1
model_iip2_load_dbm = 68.56
model_im2_load_uv = 4.252
voff_running_quad_a_mv = 0.023755
voff_running_quad_b_mv = 0.1305
fundamental_quad_mv = 35.985
second_tone_quad_mv = 35.969
im3_quad_dbc = -33.56
even_quad_300khz_uv = 0.5186
even_quad_600khz_uv = 0.06777
even_quad_900khz_uv = 0.06637
even_quad_1200khz_uv = 0.0585
even_quad_1500khz_uv = 0.01343
even_quad_1800khz_uv = 0.06178
even_quad_2100khz_uv = 0.03669
even_quad_2400khz_uv = 0.0776
even_quad_2700khz_uv = 0.01619
even_quad_3000khz_uv = 0.03162
im2_quad_re_uv = -0.5126
im2_quad_im_uv = 0.07898
iip2_quad_dbm = 86.83
model_iip2_quad_dbm = 106.2
model_im2_quad_uv = 0.05556
im2_slope_uv_per_mv = 0.2736
im2_slope_re_uv_per_mv = -0.2709
im2_slope_im_uv_per_mv = -0.03847
model_im2_slope_uv_per_mv = 0.3526
model_im2_slope_over_load = 82.94
im2_slope_over_load = 48.01
im2_step_up_less_floor_uv = 0.8325
im2_step_down_less_floor_uv = 0.9457
im2_load_less_floor_uv = 5.639
im2_quad_less_floor_uv = 0.5146
```
