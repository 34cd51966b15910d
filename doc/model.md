# Behavioural model

`model/thrax.va` describes the channel in three Verilog-A modules whose nodes carry signal only. OpenVAF compiles it
(`make model`, part of `make build`), and model_fit compiles it again into its own run folder.

| Module | Equation | Parameters |
|---|---|---|
| thrax_lna_model | I(rfin) = V(rfin)/input_resistance, V(rf) = (intercept/2) tanh(2 gain V(rfin)/intercept) | gain (tank over the matched input), intercept (output-referred two-tone intercept at the tank) |
| thrax_mixer_model | V(bb_p, bb_n) = (pi/2) conversion V(rf) c(V(lo_p, lo_n)), c = tanh(v/lo_knee) scaled to a fundamental of 4/pi | conversion (baseband at the difference frequency over the tank), lo_amplitude, lo_knee |
| thrax_bbamp_model | x follows -gain V(in) + offset - dac_step (code - 32) through one pole at bandwidth; V(out_p, out_n) is x bent by a tanh at intercept and clipped at swing | gain, bandwidth, intercept, swing, sharpness, offset, dac_step |

The trim inputs d0 to d5 are read by smooth thresholds at logic_threshold, so the model stays continuous in time.

## Fit

model_fit takes every parameter at the corner of its run from short simulations of the transistors, with the
extracted LNA, LO buffers and mixers, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The decks are in `model/fit`.

| Deck | Run | Parameters |
|---|---|---|
| front_end | LNA and mixers receiving -50 dBm at 2.45 GHz on a 2.44 GHz LO, 250 ns | the LNA's gain, the mixer's conversion |
| lna_compression | one tone stepping from -40 to -5 dBm every 10 ns, LO held | the LNA's intercept, from each level compressed by 0.2 to 3 dB |
| bbamp_gain | AC and DC sweep of a test current at the mixer nodes, receive termination | gain (100 kHz), bandwidth (-3 dB), swing and sharpness (least squares on the static transfer) |
| bbamp_two_tone | two tones at 10 and 12 MHz from test currents at the mixer nodes | the amplifier's intercept at the output |
| dac_levels | operating points in the calibration state at codes 0, 32 and 63 | dac_step, offset |

The model then receives the same tone as chan_rx (model_rx), and chan_rx runs on the transistors in the same command.
gain_error_db is the magnitude of the difference between the two conversion gains. iip3_dbm comes from two tones of
-45 and -40 dBm at 2.450 and 2.452 GHz (model_two_tone), whose products at 8 and 14 MHz must rise with a slope
between 2.7 and 3.3 while the tones rise with a slope between 0.9 and 1.1.

## Records

`make model-records` fits the model at tt and drives it through the records below, outside CI. The CSV files in
`doc/model` are written by that target (`python3 -m thrax.model_records`), and the figures here are from its run on
the tree of commit 73ff566, on the model fitted to the extracted core at tt.

| Record | Result |
|---|---|
| compression.csv, one tone from -60 to -10 dBm | 24.19 dB of small-signal gain, 1 dB compression at -17.9 dBm input, 19.6 dB at -10 dBm |
| iip3_spacing.csv, tone spacing 0.5 to 8 MHz at -40 and -35 dBm | IIP3 -8.29 to -8.21 dBm, slopes 3.04 to 3.06 |
| calibration_codes.csv, input offset -50 to +50 mV, the SAR in d_cosim | code 63 to 0, monotonic; every offset inside the trim range ends 0.05 to 3.7 mV above zero, one DAC step (3.72 mV) at most, because the SAR keeps the last code with out_p > out_n; -50 and +50 mV lie beyond the range and end at 63 and 0 with 34.6 mV left |
| calibration_trace.csv | code and output while calibrating with a 10 mV input offset |
| lna_sweep.csv | S11 and the LNA's gain to the tank from 2.3 to 2.6 GHz, on the transistors with the LO held |

The fitted parameters at tt are in `parameters.csv`. The intercept at the tank (2.64 V over a gain of 9.25) puts the
LNA's own IIP3 near -0.9 dBm. The amplifier's intercept at its output (2.20 V), referred through 24.2 dB, gives about
-7.3 dBm, so the amplifier sets most of the channel's -8.3 dBm.
