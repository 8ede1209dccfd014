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
them with alter, and each two-tone run of that case reads them back and must find them equal.

The results below were written by `make iip2_controlled` on commit 8c6631e,
which runs `signoff sim bench/iip2_controlled.toml iip2 -j 2` with IIP2_JOBS=8 and keeps what it printed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-tone IIP2 with nominal devices at code 54 on every gate, tones 1.01 and 1.0103 GHz, LO 1 GHz (transistors) | no limit | 127.7 | dBm | tt | 127.7 | 127.7 | measured on the schematic (stretch) |
| Two-tone IIP2 with nominal devices and g1 seven codes up (transistors) | no limit | 82.67 | dBm | tt | 82.67 | 82.67 | measured on the schematic (stretch) |
| Two-tone IIP2 with nominal devices and g1 seven codes down (transistors) | no limit | 81.65 | dBm | tt | 81.65 | 81.65 | measured on the schematic (stretch) |
| Two-tone IIP2 with mismatch sample 1 on the transconductor, folding sources and IF loads alone (transistors) | no limit | 66.1 | dBm | tt | 66.1 | 66.1 | measured on the schematic (stretch) |
| IF IM2 per mV of pair A's offset in operation, from the two code steps (transistors) | no limit | 0.2736 | uV/mV | tt | 0.2736 | 0.2736 | measured on the schematic (stretch) |
| IIP2 the model predicts from the floor's offsets in operation (model) | no limit | 152.8 | dBm | tt | 152.8 | 152.8 | measured on the schematic (stretch) |
| IIP2 the model predicts with g1 seven codes up (model) | no limit | 62.41 | dBm | tt | 62.41 | 62.41 | measured on the schematic (stretch) |
| IIP2 the model predicts with g1 seven codes down (model) | no limit | 62.43 | dBm | tt | 62.43 | 62.43 | measured on the schematic (stretch) |
| IIP2 the model predicts with sample 1's mismatch on the load alone (model) | no limit | 85.86 | dBm | tt | 85.86 | 85.86 | measured on the schematic (stretch) |
| IF IM2 per mV of pair A's offset in operation (model) | no limit | 2.653 | uV/mV | tt | 2.653 | 2.653 | measured on the schematic (stretch) |

```
iip2 tt: lo_slope_v_per_ns=9.092, switch_gm_ms=15.38, source_cap_ff=674.7, transconductor_g1_ms=1.562, transconductor_g2_ma_per_v2=0.6294, transconductor_rf_ms=0.7664, load_ohm=209.9, tone_dbm=-10, step_codes=7, voff_running_floor_a_mv=-0.0086222, voff_running_floor_b_mv=0.008717, fundamental_floor_mv=36.005, second_tone_floor_mv=35.988, im3_floor_dbc=-33.56, even_floor_300khz_uv=0.004702, even_floor_600khz_uv=0.001281, even_floor_900khz_uv=0.003779, even_floor_1200khz_uv=0.001325, even_floor_1500khz_uv=0.005376, even_floor_1800khz_uv=0.002743, even_floor_2100khz_uv=0.00256, even_floor_2400khz_uv=0.003521, even_floor_2700khz_uv=0.0007685, even_floor_3000khz_uv=0.003558, im2_floor_re_uv=-0.004364, im2_floor_im_uv=-0.001752, iip2_floor_dbm=127.7, model_iip2_floor_dbm=152.8, model_im2_floor_uv=0.0002601, voff_running_step_up_a_mv=3.1888 and 66 more
row floor, measured on the schematic: 127.7 dBm (no limit) at tt
row step_up, measured on the schematic: 82.67 dBm (no limit) at tt
row step_down, measured on the schematic: 81.65 dBm (no limit) at tt
row load, measured on the schematic: 66.1 dBm (no limit) at tt
row im2_slope, measured on the schematic: 0.2736 uV/mV (no limit) at tt
row model_floor, measured on the schematic: 152.8 dBm (no limit) at tt
row model_step_up, measured on the schematic: 62.41 dBm (no limit) at tt
row model_step_down, measured on the schematic: 62.43 dBm (no limit) at tt
row model_load, measured on the schematic: 85.86 dBm (no limit) at tt
row model_im2_slope, measured on the schematic: 2.653 uV/mV (no limit) at tt
Not a sign-off. Schematic of laiquad_bias, laiquad_lo_buffer, laiquad_gate_drive; runs in build/iip2_controlled/iip2/spec
exit status 0
wall time 3188 s with IIP2_JOBS=8
```
