# Thrax

Thrax is a 2.4 GHz direct-conversion receive channel on SKY130. An inductively degenerated cascode LNA, with an
interstage coil La between the common-source and cascode devices and an added gate capacitance Cd, drives a
double-balanced passive I mixer, with the Q mixer as a load. The I mixer feeds a two-stage fully differential
baseband amplifier. At start-up a StrongARM comparator and a SAR in SystemVerilog set a 6-bit current trim DAC at the
amplifier's summing nodes, which nulls the output offset. Every analog block is hand-written SPICE on the sky130A
transistors, and the channel is simulated as transistors in ngspice, the SAR through d_cosim and Verilator.

The channel receives and calibrates at every corner on the schematic. The layout, the Verilog-A model and the SAR's
own benches are not built yet, and the rows that wait on them are listed in `signoff/pending`.

```
           Lg 2 nH (bench)       Ls, La, Ld: on-chip coils, lumped
 port ─50Ω─ mmm ─ rfin ┐
                   thrax_lna ── rf ──┬─ thrax_mixer (I) ═ bbi ═ thrax_bbamp ═ out_p/out_n ─┬─ next stage
                   (M1, Cd, La, M2)  │       ║                  ║ sum_p/sum_n          │
                                     │  loi_p/loi_n        thrax_trimdac ◄─ trim[5:0]  thrax_comp ─ cmp ─┐
                                     └─ thrax_mixer (Q) ═ thrax_qload (vcm)       ▲                    │
 LO (4 phases) ─ thrax_lobuf (I), thrax_lobuf (Q) ◄─ hold                          └── thrax_sar ◄──────┘
 thrax_bias ─ ib_lna, ib_bb, ib_dac                                  clk 10 MHz, rst_n
```

## Results

Figures come from the schematic (transistors with junction areas and estimated wire loads). All of them were made by
one run: `bash .ci/run` on a clean clone of commit 3840d8d, whose `signoff run signoff/thrax.toml` leaves its table in
`build/signoff/thrax/spec/table.md`. Later commits changed documents and comments only. Worst means the worst corner of tt, ss_hot, ss_cold and ff_cold, or the
worst of 20 fixed-seed samples where the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| s11, S11 from 2.40 to 2.48 GHz | at most -7 dB | -12.2 dB | ff_cold | met |
| lna_nf, LNA noise figure at 2.44 GHz | at most 5 dB | 3.61 dB | ss_hot | met |
| conv_gain, conversion gain, every corner | at least 18 dB | 24.7 dB | ss_cold | met |
| conv_gain_tt, conversion gain at tt | at least 18 dB | 25.0 dB | tt | met |
| offset_trimmed, output offset while receiving after calibration | at most 15 mV | 9.6 mV | ss_hot sample 17 | met |
| cal_time, reset release to done | at most 6 us | 3.15 us | ss_cold | met |
| psrr, supply rejection at 1 MHz | at least 30 dB | 54.0 dB | tt sample 4 | met |
| power, calibrated and receiving | at most 22 mW | 8.92 mW | tt | met |
| bb_bandwidth, amplifier closed-loop bandwidth | at least 20 MHz | 24.7 MHz | ss_hot | met |
| bb_stability, differential phase margin | at least 45 deg | 82.6 deg | ff_cold | met |
| bb_cm_stability, common-mode phase margin | at least 45 deg | 50.6 deg | ff_cold | met |
| bias_startup, bias within 5% after the ramp | at most 2 us | 0.39 us | ss_cold | met |
| model_gain, model against transistors | at most 1 dB | | | not built, pending |
| sar_bench, sar_reset, sar_routed, sar_setup, sar_hold, sar_derate | | | | not built, pending |
| chan_nf (stretch), Friis estimate from .noise | at most 8 dB | 20.3 dB | ss_hot | missed |
| lna_peak (stretch), LNA gain peak | 2.40 to 2.48 GHz | 2.421 GHz | ff_cold | met |
| offset_untrimmed (stretch), before calibration | reported | 35.2 mV | ss_cold sample 12 | measured |
| la_f0_shift, la_gain_change (stretch) | reported | -2858 MHz, +2.97 dB | tt | measured |
| iip3 (stretch), from the model | at least -15 dBm | | | not built |

The project's own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| comp_offset, comparator offset, 1 sigma of 20 samples | at most 1.5 mV | 1.26 mV | tt |
| in_cm_shift, amplifier input common mode above vcm | at most 60 mV | 6.4 mV | ss_cold |
| switch_overdrive, least Vgs - Vth of the on mixer switches | at least 400 mV | 507 mV | ss_cold |
| tail_headroom, Vds - Vdsat of the input tail | at least 100 mV | 295 mV | ss_cold |
| iq_dc_match, I and Q mixer nodes | at most 20 mV | 6.4 mV | ss_cold |
| dac_dnl, trim DAC | at most 0.5 LSB | 0.003 LSB | ss_hot |
| dac_lsb, trim DAC step | 200 to 280 nA | 147 nA, missed, pending | ss_cold |
| lo_hold, held LO lines from their rails with the LO toggling | at most 100 mV | 0.12 mV | ss_hot |
| bb_startup, output common mode after a ramp, from vdda, after a dip | at most 20 mV | 7.0 mV | ss_cold |

The longest runs take 231 s (chan_rx) and 114 s (chan_cal) of CPU time each.

That CI run took 1012 s on 8 cores and ended SIGNOFF OPEN.

## Status

Every binding row that is built is met at every corner on the schematic. Calibration ends 3.15 us after reset at
every corner, and the trimmed offset while receiving is at most 9.6 mV over the 60 samples of the slow and fast
corners, against 15 mV.

One of the project's own rows is missed. The trim DAC's step falls to 147 nA at ss_cold, against 200 to 280 nA,
because the beta-multiplier bias falls from 20.7 uA to 13.3 uA there. The step should track Rf, and the bias does
not yet.

The channel's noise figure, estimated by Friis from .noise (ngspice has no periodic noise analysis), is 17.9 to
20.3 dB against the 8 dB stretch row. The LNA's own noise figure is 1.7 to 3.6 dB. The thermal noise of R1
(4.6 kohm a side) dominates the baseband.

Not built yet: the layout of the core (LNA, LO buffers and I mixer in one parent cell with their wires), the
Verilog-A model with its model_fit bench and the two-tone IIP3, the SAR's own Verilator bench, its Icarus reset test
and its OpenROAD flow, and the four planted faults. Each is a row of `signoff/pending`, which `make check` prints.

## Operation

While receiving, the LNA is on and the LO runs at 50% duty. Each mixer switches the LNA output against rf_n, which is
AC coupled to vdda, the rail that Ld returns to. The mixers are voltage mode: R1 (5 kohm) is large against the switch
and tank impedances, and no capacitor sits on the mixer side of R1. The amplifier is inverting with a gain of
Rf/R1 = 3.2 (10 dB), and its output common mode is held at vcm = 0.45 V.

The p and n phases of each LO pair must reach the pins matched in time. Skew between them leaks LO into the tank,
which is resonant at the LO, and the I quad mixes it to an output offset that calibration can't see with the LO held.
A run at tt with 7.6 ps of skew at the mixer gates moved the output by 14.4 mV, about 2 mV per ps.

After reset the SAR asserts `cal`. The LNA is turned off, both LO buffers are held with lo_out_p high and lo_out_n low,
and a switch across the amplifier's inputs is closed, so the amplifier sees the same noise gain as while receiving.
The SAR waits 24 cycles of the 10 MHz clock for the bias and the loops to settle, then searches the code from the MSB,
one bit a cycle. The code changes on the rising edge, the comparator fires on the falling edge, and the decision is
sampled on the next rising edge. A trial bit is kept when the comparator reports out_p > out_n. The SAR then asserts
`done`, releases `cal`, and stops its own clock and the comparator's through kit clock gates. rst_n must stay low until
the supply is in range. The reset is synchronised (asynchronous assertion, release on the clock).

## Interface

| Port | Direction | Domain | Description |
|---|---|---|---|
| rfin | in | RF | LNA input, from the 50 ohm port through the bond wire |
| out_p, out_n | out | vdda | differential baseband output, common mode 0.45 V |
| lo_ip, lo_in, lo_qp, lo_qn | in | vdda | quadrature LO, 50% duty, 2.44 GHz |
| clk | in | vddd | 10 MHz calibration clock |
| clk_en, cmp_en | in | vddd | clock-gate enables from the SAR |
| sar_clk | out | vddd | gated clock to the SAR |
| cal | in | vddd | calibration state: LNA off, LO held, amplifier inputs shorted |
| trim0 to trim5 | in | vddd | trim code, trim5 the MSB, reset code 100000 |
| cmp | out | vdda | comparator decision, 1 when out_p > out_n |
| vdda, vddd, vss | supply | | 1.71 to 1.89 V, vddd follows vdda |

| SAR port | Direction | Description |
|---|---|---|
| clk | in | sar_clk |
| rst_n | in | asynchronous reset, active low |
| cmp | in | comparator decision |
| trim[5:0] | out | trim code |
| cal, cmp_en, clk_en, done | out | calibration state, comparator clock enable, SAR clock enable, search finished |

## Files

| Piece | File |
|---|---|
| Blocks | `cells/thrax_bias.sp`, `thrax_lna.sp`, `thrax_coil.sp`, `thrax_lobuf.sp`, `thrax_mixer.sp`, `thrax_qload.sp`, `thrax_bbamp.sp`, `thrax_trimdac.sp`, `thrax_comp.sp` |
| Top level | `cells/thrax_channel.sp` (the blocks, the coils and the kit standard cells on vddd) |
| SAR | `rtl/thrax_sar.sv`, its d_cosim wrapper `rtl/thrax_sar_cosim.sv`, built by `flow/sar_cosim.mk` |
| Testbenches | `benches/*.sp`, with the port, LO, code and level sources in `benches/bench_parts.sp` |
| Measurement library | `python/thrax/` (S11, tone amplitude, conversion gain, noise figure, offset, Friis), tests in `tests/` |
| Sign-off | `signoff/thrax.toml`, the locked limits `signoff/thrax.limits.toml`, open items `signoff/pending` |
| Documents | `doc/design_review.rst`, `doc/design_notes.md` |

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Verilator and the sky130A
PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the SAR library, then runs the whole channel calibrating from reset (chan_cal) and receiving (chan_rx) at tt, printing their figures |
| `make check` | builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make tt`, `make ss_hot`, `make ss_cold`, `make ff_cold` | every bench at one corner |
| `bash .ci/run` | installs what the check needs and runs `make check` |
