# Two-tone IIP2 on transistors

The mixer load's transconductor takes two tones at 1.01 and 1.0103 GHz, each from a differential
source of 50 ohm with -10 dBm available, while the whole driver runs the LO at 1 GHz. The load is
the variant bench/mixer_load_rf.spice, which adds only the rf input and probes, so the mismatch
draw of sample 1 is the one the trim bench sees. The trim of that sample on its offset in
operation gives the codes. Each of the two states (code 54 on every gate, and the trimmed codes)
runs twice, with both tones in one sign and then in the other, 0.5 us to settle and then one whole
period of the 300 kHz IM2. Half the sum of the two IF outputs (out+ minus out-) holds the
even-order products alone and half the difference the odd ones, so the 10 MHz tone and IM3 cannot
leak into the IM2 reading. Both are averaged over each LO period before their spectra are read.
IIP2 is the available power of each tone plus the ratio of the 10 MHz tone to the 300 kHz IM2.
The model's figure comes from the same sample's offsets in operation, with its parameters taken
from block runs of the same corner.

The results below were written by `make iip2` on commit 52409e2,
which runs `signoff sim bench/iip2.toml iip2 -j 2` and keeps what it printed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-tone IIP2 of mismatch sample 1 at the untrimmed codes, tones 1.01 and 1.0103 GHz, LO 1 GHz (transistors) | no limit | 68 | dBm | tt | 68 | 68 | measured on the schematic (stretch) |
| Two-tone IIP2 of mismatch sample 1 at its trimmed codes (transistors) | no limit | 71.17 | dBm | tt | 71.17 | 71.17 | measured on the schematic (stretch) |
| IIP2 the model predicts from the sample's offsets in operation at the untrimmed codes (model) | no limit | 60.34 | dBm | tt | 60.34 | 60.34 | measured on the schematic (stretch) |
| IIP2 the model predicts from the sample's offsets in operation at its trimmed codes (model) | no limit | 112.2 | dBm | tt | 112.2 | 112.2 | measured on the schematic (stretch) |

```
iip2 tt: lo_slope_v_per_ns=8.956, switch_gm_ms=15.61, source_cap_ff=682.2, transconductor_g1_ms=1.557, transconductor_g2_ma_per_v2=0.6357, transconductor_rf_ms=0.7569, load_ohm=211.9, tone_dbm=-10, code1=57, code2=50, code3=46, code4=61, voff_running_before_a_mv=-3.2188, voff_running_before_b_mv=7.1438, fundamental_before_mv=35.993, second_tone_before_mv=35.976, im3_before_dbc=-33.55, even_before_300khz_uv=4.529, even_before_600khz_uv=0.1134, even_before_900khz_uv=0.05586, even_before_1200khz_uv=0.1103, even_before_1500khz_uv=0.09821, even_before_1800khz_uv=0.1093, even_before_2100khz_uv=0.05741, even_before_2400khz_uv=0.1387, even_before_2700khz_uv=0.008008, even_before_3000khz_uv=0.06362, iip2_before_dbm=68, model_iip2_before_dbm=60.34, voff_running_after_a_mv=0.011144 and 16 more
row iip2_before, measured on the schematic: 68 dBm (no limit) at tt
row iip2_after, measured on the schematic: 71.17 dBm (no limit) at tt
row model_iip2_before, measured on the schematic: 60.34 dBm (no limit) at tt
row model_iip2_after, measured on the schematic: 112.2 dBm (no limit) at tt
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/iip2/iip2/spec
exit status 0
```
