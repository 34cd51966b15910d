# Thrax 2.4 GHz receive channel

Thrax is one direct-conversion receive channel for the 2.4 GHz band on SKY130. A cascode LNA with inductive
degeneration drives a double-balanced passive I mixer, with the Q mixer as a matched load, and the I mixer feeds a
two-stage fully differential baseband amplifier with a gain of about 10 dB. At start-up a 6-bit trim DAC, a StrongARM
comparator and a SAR null the amplifier's output offset. The channel runs from one 1.8 V supply and draws 10.7 mW
while receiving.

```
           Lg 2 nH (bond wire)   Ls, La, Ld: on-chip coils
 port ─50Ω─ mmm ─ rfin ┐
                   thrax_lna ── rf ──┬─ thrax_mixer (I) ═ bbi ═ thrax_bbamp ═ out_p/out_n ─┬─ next stage
                   (M1, Cd, La, M2)  │       ║                  ║ sum_p/sum_n          │
                                     │  loi_p/loi_n        thrax_trimdac ◄─ trim[5:0]  thrax_comp ─ cmp ─┐
                                     └─ thrax_mixer (Q) ═ thrax_qload (vcm)       ▲                    │
 LO (4 phases) ─ thrax_lobuf (I), thrax_lobuf (Q) ◄─ hold                          └── thrax_sar ◄──────┘
 thrax_bias ─ ib_lna, ib_bb, ib_dac                                  clk 10 MHz, rst_n
```

![Core layout: the LNA (left), the I and Q quads with their LO buffers (right)](../layout/thrax_core.png)

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| rfin | in | RF | LNA input, from a 50 ohm port through the bond wire |
| out_p, out_n | out | vdda | differential baseband output, common mode 0.45 V, for a load of 1 pF a side |
| lo_ip, lo_in, lo_qp, lo_qn | in | vdda | quadrature LO at 2.44 GHz, rail to rail, 50% duty |
| clk | in | vddd | 10 MHz calibration clock |
| sar_clk | out | vddd | clock to the SAR, gated by clk_en |
| clk_en, cmp_en | in | vddd | clock-gate enables, driven by the SAR |
| cal | in | vddd | calibration state, driven by the SAR |
| trim0 to trim5 | in | vddd | trim code from the SAR, trim5 the MSB |
| cmp | out | vdda | comparator decision to the SAR, 1 when out_p > out_n |
| vdda, vddd, vss | supply | | 1.71 to 1.89 V; vddd follows vdda |

The SAR (`rtl/thrax_sar.sv`) has the inputs clk (from sar_clk), rst_n (asynchronous, active low) and cmp, and the
outputs trim[5:0], cal, cmp_en, clk_en and done.

## Operation

While receiving, the LNA is on and the LO runs. Each mixer commutates the tank node rf against rf_n, which is AC
coupled to vdda, the rail that Ld returns to. The mixers work in voltage mode into the amplifier's input resistors R1,
and the amplifier is inverting with a gain of Rf/R1. The trim code is held, and neither the SAR nor the comparator is
clocked, so nothing toggles at 10 MHz, the difference frequency of the test tone.

## Calibration

After rst_n is released, the reset passes a two-stage synchroniser and the SAR asserts cal. The LNA is turned off,
both LO buffers hold lo_out_p high and lo_out_n low, and a switch closes across the amplifier's inputs, which keeps
the amplifier's noise gain at its value while receiving. The SAR waits 24 clock cycles for the bias and the loops to
settle, then tries one bit a cycle from the MSB, starting at code 100000. The code changes on the rising edge of clk,
the comparator fires on the falling edge, and the SAR samples the decision on the next rising edge. A trial bit is
kept while the comparator still reports out_p > out_n, because a higher code lowers out_p - out_n. After the sixth
decision the SAR asserts done, releases cal and stops its own clock and the comparator's. The code is held until the
next reset. After done, the LNA's gate bias settles through its bias resistor for some microseconds, and until then
the conversion gain and the input match fall short of their figures, so reception starts only after that settling.

The search ends 3.15 us after the release of rst_n at every corner. While cal is asserted, a half unit of the trim
DAC raises the output by half a step, so the code left by the search puts the receive offset within half a DAC step
of zero, apart from offsets that appear only while receiving. Over the 60 samples of the slow and fast corners the
trimmed offset has a signed mean of +0.44 mV.

![Trim code and output while calibrating, on the model at tt with a 10 mV offset at the amplifier's inputs](figures/calibration.png)

## Electrical characteristics

Conditions: tt is 1.8 V and 27 C, ss_hot 1.71 V and 85 C, ss_cold 1.71 V and -40 C, ff_cold 1.89 V and -40 C, with
slow corners on high resistors and capacitors and the fast corner on low ones. Minimum and maximum are over these four
corners, typical is tt, and rows with mismatch take 20 fixed-seed samples at each corner named. Every figure is from
`bash .ci/run` on a clean clone of commit f33fdd2, whose `signoff run signoff/thrax.toml` wrote it to
`build/signoff/thrax/spec/values.csv` (the LO skew comes from `signoff/thrax_core.toml` in the same run, and the
compression point from `make model-records`). The depth of the least S11 with La shorted, which lna_la prints as
s11_min_shorted_db, comes from the same on commit a4ea915, whose sign-off tables give every row to the digits shown
here. The LNA, the LO buffers and the mixers are simulated from their extracted layout (capacitance only, parallel
devices merged) and the other blocks from their schematics. Model figures are from the Verilog-A model fitted at each
corner in the same run.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| Conversion gain | -50 dBm at 2.45 GHz, LO 2.44 GHz, code 32 | 24.2 | 24.5 | 24.5 | dB | extracted |
| Input return loss, S11 | 2.40 to 2.48 GHz, worst in band | -19.7 | -15.5 | -11.7 | dB | extracted |
| LNA gain peak | gain to the tank, LO held | 2.451 | 2.467 | 2.477 | GHz | extracted |
| Input resonance, La as designed | least S11, LO held | 2.52 | 2.59 | 2.68 | GHz | extracted |
| Least S11, La shorted, frequency | no resonance, a shallow minimum; LO held | 2.79 | 2.86 | 2.94 | GHz | extracted |
| Least S11, La shorted, depth | the same minimum, LO held | -6.63 | -5.55 | -4.93 | dB | extracted |
| Gain from La | LNA gain at 2.44 GHz, La as designed against shorted | 2.62 | 2.77 | 2.92 | dB | extracted |
| LNA noise figure | 2.44 GHz, 50 ohm source | 1.67 | 2.53 | 3.49 | dB | extracted |
| Channel noise figure, double sideband | Friis estimate from .noise of each block | 15.2 | 16.4 | 17.3 | dB | extracted |
| Channel noise figure, single sideband | the same estimate for a signal in one sideband | 18.2 | 19.4 | 20.3 | dB | extracted |
| IIP3 | two tones of -45 and -40 dBm at 2.450 and 2.452 GHz | -11.4 | -8.6 | -7.4 | dBm | model |
| Input 1 dB compression | one tone at 2.45 GHz, `make model-records` | | -18.3 | | dBm | model |
| Baseband gain | mixer nodes to output at 1 MHz | 9.63 | 9.64 | 9.66 | dB | schematic |
| Baseband bandwidth | closed loop, -3 dB | 24.8 | 33.3 | 47.0 | MHz | schematic |
| Phase margin, differential | receive and calibration terminations, worse | 82.5 | 83.5 | 84.3 | deg | schematic |
| Phase margin, common mode | receive and calibration terminations, worse | 50.6 | 55.1 | 58.8 | deg | schematic |
| Supply rejection | 1 MHz on vdda, LO held in each phase, worse; code 32, the reset code; 20 samples at tt | 48.6 | | 50.5 | dB | extracted |
| Supply power | receiving, vdda and vddd | | 10.7 | | mW | extracted |
| Output offset, untrimmed | calibration state, reset code; 20 samples at ss_hot, ss_cold, ff_cold | | | 36.3 | mV | extracted |
| Output offset, trimmed | receiving after calibration; 20 samples at ss_hot, ss_cold, ff_cold | | | 7.0 | mV | extracted |
| Output offset, trimmed, signed mean and rms | the same 60 samples | | +0.44, 2.57 | | mV | extracted |
| Calibration time | release of rst_n to done | 3.15 | 3.15 | 3.15 | us | extracted |
| Trim DAC step | at the amplifier's output, calibration state | 3.47 | 3.72 | 3.90 | mV | schematic |
| Trim DAC DNL | worst code step | 0.001 | 0.002 | 0.003 | LSB | schematic |
| Comparator offset | one sigma of 20 samples at tt | | 1.26 | | mV | schematic |
| Bias start-up | bias within 5% after a 1 us supply ramp | 0.12 | 0.19 | 0.50 | us | schematic |
| LO skew at the switch gates | p against n line, worse quad, core alone at tt, ss_cold, ff_cold | 0.04 | | 0.15 | ps | extracted |
| Model gain error | model against transistors, conversion gain | 0.005 | 0.007 | 0.015 | dB | model |

From names the netlist of the block that sets the figure. The phase margins, the bias start-up, the comparator
offset and the LO skew come from benches of their blocks, and every other figure from a bench of the whole channel
with the extracted core. The output offsets
and the supply rejection are the worst of their samples, so these rows give no typical value. The code that
calibration leaves lowers the supply rejection, more for a larger untrimmed offset, because the trim DAC's correction
current follows vdda, and the project's benches measure the rejection at code 32 only. With La shorted, S11 stays
near the depth of its least value across the band, with no resonance, so the frequency of that least value, and the
shift from La, only locate a shallow minimum; La creates the match. The channel noise figure misses the
specification's stretch target of 8 dB, as the section below says.

![S11 and the LNA's gain to the tank against frequency, extracted LNA at tt with the LO held](figures/lna_s11_gain.png)

![Conversion gain against input power, the model fitted at tt, with the transistor figure at each corner](figures/conversion_gain.png)

## SAR logic

The SAR has 84 cells and 21 flip-flops after synthesis for sky130hd. The kit's stock OpenROAD flow routes it with no
violation, with 10.07 ns of setup slack and 0.097 ns of hold slack over the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) corners, under a 5% derate on every delay. Its Verilator bench checks 77 cases against a model of
the DAC and comparator with no failed check, and its Icarus test finds no output unknown after reset.

## LO routing

The p and n lines of each LO pair must reach the core's pins matched in time. Skew between them leaks LO into the tank,
which is resonant at the LO, and the I quad mixes it into an output offset that calibration, with the LO held, does
not see. In a copy of chan_cal at tt on the schematic, with ideal drive at the switch gates, 7.6 ps of skew moved the
output by 14.4 mV, about 2 mV per ps (design notes, "Output offset from LO skew"). Inside the core the
two lines of each pair are drawn alike and reach the gates within 0.15 ps of each other.

## Not met

The channel's noise figure, estimated by Friis from .noise of each block because ngspice has no periodic noise
analysis, is 17.3 dB double sideband at ss_hot (20.3 dB single sideband) against the stretch target of 8 dB. The
source and the LNA reach baseband from both sidebands, so the double-sideband figure is F = F_LNA + N_bb / (2 G N_src),
and a signal in one sideband sees 3 dB more (B. Razavi, RF Microelectronics, 2nd ed., Section 6.1.2). The amplifier's
first-stage loads, R1 and its input pair set the baseband's noise, and three recorded attempts (a quieter amplifier,
R1 and Rf halved, more tank gain) reached 14.1 dB at tt at best, on the estimate's earlier definition, without keeping
the rest of the channel's figures, so none was adopted. Every other row
of the specification is met at every corner.
