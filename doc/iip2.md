# Two-tone IIP2 on transistors: sample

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

Mismatch sample 1 (seed 1) runs whole: at code 54 on every gate (before), at the codes of its trim
on the offsets in operation (after), and at the codes of its trim on the IM2 (after_im2). The trim
on the IM2 aims both pairs' offsets in operation at the point where the model's IM2 of this sample
vanishes (im2_target), which the model takes from the offsets' IM2 and from the sample's own IF load
mismatch, read from its draw (load_mismatch). Its search starts from the same characterisation and
running state as the trim on the offsets.

The results below were written by `make iip2` on commit eea849e,
which runs `signoff sim bench/iip2.toml iip2 -j 2` with IIP2_JOBS=6 and keeps what it printed.
The two-tone records named in the lines reused_... below were not run again: each was copied
from the run of make iip2 on commit e2d6ae8 (wall time 2866 s with IIP2_JOBS=6), after this run checked that the deck there and every file it
includes are the same as its own. Every other deck ran here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-tone IIP2 of mismatch sample 1 at the untrimmed codes, tones 1.01 and 1.0103 GHz, LO 1 GHz (transistors) | no limit | 68 | dBm | tt | 68 | 68 | measured on the schematic (stretch) |
| Two-tone IIP2 of mismatch sample 1 at its trimmed codes (transistors) | no limit | 71.17 | dBm | tt | 71.17 | 71.17 | measured on the schematic (stretch) |
| IIP2 the model predicts from the sample's offsets in operation at the untrimmed codes (model) | no limit | 66.29 | dBm | tt | 66.29 | 66.29 | measured on the schematic (stretch) |
| IIP2 the model predicts from the sample's offsets in operation at its trimmed codes (model) | no limit | 68.72 | dBm | tt | 68.72 | 68.72 | measured on the schematic (stretch) |
| Two-tone IIP2 of mismatch sample 1 at the codes of its trim on the IM2 (transistors) | no limit | 83.18 | dBm | tt | 83.18 | 83.18 | measured on the schematic (stretch) |
| IIP2 the model predicts from the sample's offsets in operation at the codes of its trim on the IM2 (model) | no limit | 96.83 | dBm | tt | 96.83 | 96.83 | measured on the schematic (stretch) |

```
iip2 tt: lo_slope_v_per_ns=9.092, switch_gm_ms=15.38, source_cap_ff=499.3, transconductor_g1_ms=1.562, transconductor_g2_ma_per_v2=0.6294, transconductor_gm_slope_per_v=0.07312, transconductor_g2_slope_ma_per_v3=0.1052, transconductor_rf_ms=0.7664, load_ohm=209.9, node_follow=0.7303, node_cross=0.0545, load_mismatch_ohm=0.7385, load_mismatch_percent=0.3936, im2_target_a_mv=-5.7871, im2_target_b_mv=-5.7872, reused_before_plus=1, reused_before_minus=1, reused_after_plus=1, reused_after_minus=1, reused_after_im2_plus=1, reused_after_im2_minus=1, tone_dbm=-10, after_code1=57, after_code2=50, after_code3=46, after_code4=61, after_im2_code1=51, after_im2_code2=56, after_im2_code3=43, after_im2_code4=70 and 60 more
row iip2_before, measured on the schematic: 68 dBm (no limit) at tt
row iip2_after, measured on the schematic: 71.17 dBm (no limit) at tt
row model_iip2_before, measured on the schematic: 66.29 dBm (no limit) at tt
row model_iip2_after, measured on the schematic: 68.72 dBm (no limit) at tt
row iip2_after_im2, measured on the schematic: 83.18 dBm (no limit) at tt
row model_iip2_after_im2, measured on the schematic: 96.83 dBm (no limit) at tt
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/iip2/iip2/spec
exit status 0
wall time 218 s with IIP2_JOBS=6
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
im2_target_a_mv = -5.7871
im2_target_b_mv = -5.7872
reused_before_plus = 1
reused_before_minus = 1
reused_after_plus = 1
reused_after_minus = 1
reused_after_im2_plus = 1
reused_after_im2_minus = 1
tone_dbm = -10
after_code1 = 57
after_code2 = 50
after_code3 = 46
after_code4 = 61
after_im2_code1 = 51
after_im2_code2 = 56
after_im2_code3 = 43
after_im2_code4 = 70
voff_running_before_a_mv = -3.2188
voff_running_before_b_mv = 7.1438
fundamental_before_mv = 35.993
second_tone_before_mv = 35.976
im3_before_dbc = -33.55
even_before_300khz_uv = 4.529
even_before_600khz_uv = 0.1134
even_before_900khz_uv = 0.05586
even_before_1200khz_uv = 0.1103
even_before_1500khz_uv = 0.09821
even_before_1800khz_uv = 0.1093
even_before_2100khz_uv = 0.05741
even_before_2400khz_uv = 0.1387
even_before_2700khz_uv = 0.008008
even_before_3000khz_uv = 0.06362
im2_before_re_uv = -4.529
im2_before_im_uv = -0.03794
iip2_before_dbm = 68
model_iip2_before_dbm = 66.29
model_im2_before_uv = 5.52
voff_running_after_a_mv = 0.011144
voff_running_after_b_mv = -0.0003156
fundamental_after_mv = 35.992
second_tone_after_mv = 35.975
im3_after_dbc = -33.55
even_after_300khz_uv = 3.147
even_after_600khz_uv = 0.2024
even_after_900khz_uv = 0.2149
even_after_1200khz_uv = 0.1403
even_after_1500khz_uv = 0.126
even_after_1800khz_uv = 0.2218
even_after_2100khz_uv = 0.1223
even_after_2400khz_uv = 0.1737
even_after_2700khz_uv = 0.02112
even_after_3000khz_uv = 0.06641
im2_after_re_uv = -3.144
im2_after_im_uv = 0.118
iip2_after_dbm = 71.17
model_iip2_after_dbm = 68.72
model_im2_after_uv = 4.172
voff_running_after_im2_a_mv = -5.6315
voff_running_after_im2_b_mv = -5.7403
fundamental_after_im2_mv = 35.993
second_tone_after_im2_mv = 35.976
im3_after_im2_dbc = -33.55
even_after_im2_300khz_uv = 0.7892
even_after_im2_600khz_uv = 0.2568
even_after_im2_900khz_uv = 0.4689
even_after_im2_1200khz_uv = 0.4396
even_after_im2_1500khz_uv = 0.4862
even_after_im2_1800khz_uv = 0.3154
even_after_im2_2100khz_uv = 0.2263
even_after_im2_2400khz_uv = 0.3105
even_after_im2_2700khz_uv = 0.1938
even_after_im2_3000khz_uv = 0.2529
im2_after_im2_re_uv = 0.4176
im2_after_im2_im_uv = 0.6696
iip2_after_im2_dbm = 83.18
model_iip2_after_im2_dbm = 96.83
model_im2_after_im2_uv = 0.1639
```
