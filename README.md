# Thrax

Thrax is a 2.4 GHz direct-conversion receive channel on SKY130. An inductively degenerated cascode LNA, with an
interstage coil La between the common-source and cascode devices and an added gate capacitance Cd, drives a
double-balanced passive I mixer, with the Q mixer as a load. The I mixer feeds a two-stage fully differential
baseband amplifier. At start-up a StrongARM comparator and a SAR in SystemVerilog set a 6-bit current trim DAC at the
amplifier's summing nodes, which nulls the output offset. Every analog block is hand-written SPICE on the sky130A
transistors, and the channel is simulated as transistors in ngspice, the SAR through d_cosim and Verilator.

The core (the LNA, both LO buffers and both mixers) is drawn by one klayout.db script, cleared with Magic and netgen,
and simulated in every bench from Magic's extraction with its parallel fingers merged. The channel receives and calibrates at every corner with the
extracted core. A Verilog-A model of the channel, fitted to the blocks at each corner, gives the two-tone IIP3 and the
long records, and the SAR has its own Verilator bench, an Icarus reset test and a run through the kit's stock
OpenROAD flow. The datasheet is `doc/datasheet.md`.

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

The figures come from one run: `bash .ci/run` on a clean clone of commit f33fdd2, whose `signoff run` on each
configuration leaves its table in `build/signoff/NAME/spec/table.md`. Later commits changed documents only. The same
on commit a4ea915 gave every row of the three tables below as it stands, and the depth of the least S11 with La
shorted (lna_la's s11_min_shorted_db). The LNA, the LO buffers and the mixers are simulated from their extracted
layout (capacitance only, parallel devices merged by `flow/extract/merged.py`) and the other blocks from their
schematics, with junction areas and estimated wires on the nets outside the core. signoff's table prints "on the
schematic" for every row of a configuration of kind models, while its notes list the blocks simulated from their SPICE
netlist, and the three drawn blocks are not among them. Worst means the worst corner of tt, ss_hot, ss_cold and
ff_cold, or the worst of 20 fixed-seed samples where the row has samples.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| s11, S11 from 2.40 to 2.48 GHz | at most -7 dB | -11.7 dB | ff_cold | extracted core | met |
| lna_nf, LNA noise figure at 2.44 GHz | at most 5 dB | 3.49 dB | ss_hot | extracted core | met |
| conv_gain, conversion gain, every corner | at least 18 dB | 24.2 dB | ss_cold | extracted core | met |
| conv_gain_tt, conversion gain at tt | at least 18 dB | 24.5 dB | tt | extracted core | met |
| offset_trimmed, output offset while receiving after calibration | at most 15 mV | 7.0 mV | ss_hot sample 3 | extracted core | met |
| cal_time, reset release to done | at most 6 us | 3.15 us | ss_cold | extracted core | met |
| psrr, supply rejection at 1 MHz, code 32, the reset code | at least 30 dB | 48.6 dB | tt sample 10 | extracted core | met |
| power, calibrated and receiving | at most 22 mW | 10.7 mW | tt | extracted core | met |
| bb_bandwidth, amplifier closed-loop bandwidth | at least 20 MHz | 24.8 MHz | ss_hot | schematic | met |
| bb_stability, differential phase margin | at least 45 deg | 82.5 deg | ff_cold | schematic | met |
| bb_cm_stability, common-mode phase margin | at least 45 deg | 50.6 deg | ff_cold | schematic | met |
| bias_startup, bias within 5% after the ramp | at most 2 us | 0.50 us | ss_cold | schematic | met |
| model_gain, model's conversion gain against the transistors' | at most 1 dB | 0.015 dB | ss_hot | model, extracted core | met |
| sar_bench, failed checks of the Verilator bench | 0 | 0 | | RTL | met |
| sar_reset, outputs unknown after reset in Icarus | 0 | 0 | | RTL | met |
| sar_routed, violations after detailed routing | 0 | 0 | | sky130hd flow | met |
| sar_setup, worst setup slack, slow and fast | at least 0 ns | 10.07 ns | | sky130hd flow | met |
| sar_hold, worst hold slack, slow and fast | at least 0 ns | 0.097 ns | | sky130hd flow | met |
| sar_derate, derate in that timing | at least 5% | 5% | | sky130hd flow | met |
| chan_nf (stretch), Friis estimate from .noise, double sideband | at most 8 dB | 17.3 dB (20.3 dB single sideband) | ss_hot | extracted core | missed |
| lna_peak (stretch), LNA gain peak | 2.40 to 2.48 GHz | 2.477 GHz | ss_cold | extracted core | met |
| offset_untrimmed (stretch), before calibration | reported | 36.3 mV | the largest of 60 samples | extracted core | measured |
| la_f0_shift, la_gain_change (stretch), least S11 with La against La shorted, and the LNA's gain | reported | -266 to -273 MHz, +2.62 to +2.92 dB; shorted, S11 has no resonance, only a shallow minimum of -6.6 to -4.9 dB that the shift locates | four corners | extracted core | measured |
| iip3 (stretch), two tones on the model | at least -15 dBm | -11.4 dBm | ss_cold | model, extracted core | met |

The project's own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| bb_gain, amplifier gain from the mixer nodes at 1 MHz | at least 9.5 dB | 9.63 dB | ss_hot |
| comp_offset, comparator offset, 1 sigma of 20 samples | at most 1.5 mV | 1.26 mV | tt |
| in_cm_shift, amplifier input common mode above vcm | at most 60 mV | 6.4 mV | ss_cold |
| switch_overdrive, least Vgs - Vth of the on mixer switches | at least 400 mV | 507 mV | ss_cold |
| tail_headroom, Vds - Vdsat of the input tail | at least 100 mV | 295 mV | ss_cold |
| iq_dc_match, I and Q mixer nodes | at most 20 mV | 6.4 mV | ss_cold |
| dac_dnl, trim DAC | at most 0.5 LSB | 0.003 LSB | ss_hot |
| dac_lsb, trim DAC step at the output | 3.1 to 4.3 mV | 3.47 mV | ss_cold |
| dac_ref_stability, phase margin of the DAC reference loop | at least 45 deg | 79.3 deg | ff_cold |
| lo_hold, held LO lines from their rails with the LO toggling | at most 100 mV | 0.28 mV | ss_hot |
| bb_startup, output common mode after a ramp, from vdda, after a dip | at most 20 mV | 7.0 mV | ss_cold |

The drawn blocks, each in a configuration of its own at tt, ss_cold and ff_cold, on its extracted layout:

| Configuration | Row | Limit | Worst | DRC, LVS | Area |
|---|---|---|---|---|---|
| thrax_lna | s11_alone, S11 of the LNA alone with its coils | at most -7 dB | -11.0 dB (ff_cold) | clean, match | 34846 um2 |
| thrax_lobuf | lobuf_skew, lo_out_p against lo_out_n into a quad | at most 1 ps | 0.28 ps (ss_cold) | clean, match | 477 um2 |
| thrax_mixer | mixer_on_loss, rf_p to baseband with the LO held | at most 1 dB | 0.71 dB (ff_cold) | clean, match | 1833 um2 |
| thrax_core | lo_skew, p against n LO line at the switch gates | at most 1 ps | 0.15 ps (ss_cold) | clean, match | 54064 um2 |

signoff's table names sample 1 as the worst of the reported row offset_untrimmed (24.7 mV at ss_hot), although the
largest of its samples is 36.3 mV. The longest runs take at most 536 s (model_fit, its eight simulations one after
another), 336 s (chan_rx) and 79 s on average (chan_cal, 64 runs) of CPU time each. That CI run took 1659 s on 8 cores and
181 CPU-minutes, and ended SIGNOFF PASS for the channel and for the four drawn configurations. Side by side on one
machine, every bench of the channel at tt takes 0.267 of the CPU time of commit c9acbc8 when weighted by its runs in
a whole sign-off run (166 against 620 CPU-minutes; the table is in `doc/design_notes.md`, "Run time"). The faults
check caught all four planted faults: dac_missing_unit by dac_dnl, rf_squares_short by bb_gain,
sar_kept_bit_inverted by sar_bench, and lo_line_detour by lo_skew in thrax_core.

![The drawn core](layout/thrax_core.png)

![The I quad, cross-coupled, above its LO buffer with the p and n paths mirrored and the two LO lines side by side](layout/thrax_core_quad.png)

![M1 in four rows sharing their guard rings; the end finger of each row is a dummy tied to src](layout/thrax_lna_m1.png)

The three pictures are written by `layout/thrax_core.py` each time the core is drawn.

## Status

Every binding row is met at every corner with the extracted core, with supply rejection shown at code 32, the reset
code; the code that calibration leaves lowers it (the datasheet's Electrical characteristics). Calibration ends
3.15 us after reset at every corner, and the trimmed offset while receiving is at most 7.0 mV over the 60 samples of
the slow and fast corners, against 15 mV, with a signed mean of +0.44 mV and 2.57 mV rms. A half unit of the DAC,
steered by cal, puts the residual within half a step of zero, where the search alone left it up to one step above.
A 100-sample run at ss_hot on the schematic of an earlier netlist (`make offset-100`, before the half unit) gave
2.75 mV rms and 5.49 mV at worst after calibration; it was not rerun.

The channel's noise figure, estimated by Friis from .noise (ngspice has no periodic noise analysis), is 15.2 to
17.3 dB double sideband (18.2 to 20.3 dB single sideband) against the 8 dB stretch row. The LNA's own noise figure is
1.7 to 3.5 dB. The amplifier's first-stage loads,
R1 and the input pair dominate the baseband, and three attempts recorded in `doc/design_notes.md` did not reach the
row.

The crossings outside the sign-off corners (slow and cold at 1.89 V, fast and hot at 1.71 V, the passives against the
transistors, and the coils at both ends of their Q and substrate capacitance) are recorded in `doc/crossings.md`.
Every binding row holds there on the schematic, and the stretch row lna_peak does not. They were run before the
extraction with merged fingers and were not rerun since.

The Verilog-A model, fitted to the blocks at each corner, agrees with the transistors on conversion gain within
0.02 dB, and puts the two-tone IIP3 at -11.4 to -7.4 dBm. The fourth design review's two-tone run on the
transistors gave about -3 dBm at tt, so the model's third-order terms are pessimistic, and no bench of the project
checks them yet. The model's records outside CI (`make model-records`, in `doc/model.md`) give 1 dB of
compression at -18.3 dBm, an IIP3 within 0.1 dB from 0.5 to 8 MHz of tone spacing, and calibration codes that fall
monotonically over the trim range, with every residual inside the range within half a step of zero but one (+5 mV of
input offset ends one code low, a miss of the record listed there). The SAR routes clean through the kit's stock flow
on sky130hd at its slow and fast corners with a 5% derate.

`signoff/pending` holds one row, the stretch row chan_nf, which `make check` prints.

## Operation

While receiving, the LNA is on and the LO pins take 50% duty. The buffers deliver 53 to 55% at the switch gates of
the extracted core. Each mixer switches the LNA output against rf_n, which is
AC coupled to vdda, the rail that Ld returns to. The mixers are voltage mode: R1 (5 kohm) is large against the switch
and tank impedances, and no capacitor sits on the mixer side of R1. The amplifier is inverting with a gain of
Rf/R1 = 3.2 (10 dB), and its output common mode is held at vcm = 0.45 V.

The p and n phases of each LO pair must reach the pins matched in time. Skew between them leaks LO into the tank,
which is resonant at the LO, and the I quad mixes it to an output offset that calibration can't see with the LO held.
A run at tt with 7.6 ps of skew at the mixer gates moved the output by 14.4 mV, about 2 mV per ps. Inside the core
the two lines of each pair are drawn alike, and lo_skew holds them within 1 ps of each other at the gates. The four
LO pins of the core must be reached through matched routes at the level above.

The trim DAC's reference is vdda/4 across a resistor of Rf's width, held by its own loop in thrax_bias, so the DAC
step at the amplifier's output follows vdda alone (3.47 to 3.90 mV over the corners).

After reset the SAR asserts `cal`. The LNA is turned off, both LO buffers are held with lo_out_p high and lo_out_n low,
and a switch across the amplifier's inputs is closed, so the amplifier sees the same noise gain as while receiving.
The SAR waits 24 cycles of the 10 MHz clock for the bias and the loops to settle, then searches the code from the MSB,
one bit a cycle. The code changes on the rising edge, the comparator fires on the falling edge, and the decision is
sampled on the next rising edge. A trial bit is kept when the comparator reports out_p > out_n. While cal is
asserted, a half unit of the DAC raises the output by half a step, so the kept code leaves the receive offset within
half a step of zero, apart from the offset that appears only while receiving. The SAR then asserts
`done`, releases `cal`, and stops its own clock and the comparator's through kit clock gates. After done, the LNA's
gate bias settles through its bias resistor for some microseconds, and until then the gain and the input match fall
short of their figures, so reception starts only after that settling. rst_n must stay low until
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
| Top level | `cells/thrax_channel.sp` (the blocks, the coils and the kit standard cells on vddd), `cells/thrax_core.sp` (the drawn core, for its LVS) |
| Layout | `layout/thrax_core.py` draws thrax_lna (`layout/lna.py`), thrax_lobuf (`lobuf.py`) and thrax_mixer (`mixer.py`) from Magic's kit device generators and `layout/kit.py`, and places them as thrax_core; the GDS goes to `build/layout/` and is never committed; `flow/extract/merged.py` (`flow/extract.mk`) writes the three blocks' netlists from Magic's flat extraction with parallel devices merged, which the benches simulate |
| SAR | `rtl/thrax_sar.sv`, its d_cosim wrapper `rtl/thrax_sar_cosim.sv`, built by `flow/sar_cosim.mk` |
| Testbenches | `benches/*.sp`, with the port, LO, code and level sources in `benches/bench_parts.sp` |
| Measurement library | `python/thrax/` (S11, tone amplitude, conversion gain, noise figure, offset, Friis), tests in `tests/` |
| Sign-off | `signoff/thrax.toml` (the channel), `signoff/thrax_lna.toml`, `thrax_lobuf.toml`, `thrax_mixer.toml` and `thrax_core.toml` (the drawn blocks), the locked limits `signoff/thrax.limits.toml`, open items `signoff/pending` |
| Model | `model/thrax.va` (Verilog-A), the fitting decks in `model/fit/`, the records' decks in `model/records/`, the fit in `python/thrax/model_fit.py` and the records in `python/thrax/model_records.py` |
| SAR verification | `tb/thrax_sar_tb.sv` with `tb/sar_tb.sh` (Verilator), `tb/thrax_sar_reset_tb.sv` with `tb/sar_reset.sh` (Icarus), the stock flow's settings in `flow/sar/` |
| Planted faults | `tests/faults/dac_missing_unit.patch` (a DAC bit one unit short), `tests/faults/lo_line_detour.patch` (one LO line drawn 70 um longer), `tests/faults/rf_squares_short.patch` (one Rf 7 squares short), `tests/faults/sar_kept_bit_inverted.patch` (the SAR's decision inverted) |
| Sweeps outside CI | `flow/crossings.mk` with `flow/crossings/`, `flow/psrr.mk` with `flow/psrr/`, `flow/sweeps.mk`, `flow/model.mk` with `flow/model/`, `flow/sar.mk` |
| Documents | `doc/datasheet.md` with its curves in `doc/figures/` (written by `make plots`), `doc/model.md` with the records in `doc/model/`, `doc/design_review.rst`, `doc/design_notes.md`, `doc/crossings.md` |

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Verilator, Icarus Verilog,
OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout with its Python module,
and the sky130A PDK under `$PDK_ROOT`. `make plots` also needs matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the SAR library, draws the core and compiles the model, then runs the whole channel calibrating from reset (chan_cal) and receiving (chan_rx) at tt, printing their figures |
| `make check` | builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make tt`, `make ss_hot`, `make ss_cold`, `make ff_cold` | every bench at one corner |
| `make layout` | draws the core into `build/layout/` and its pictures into `layout/*.png` |
| `make crossings` | every short bench and chan_rx and chan_cal at the crossings and the coil range, about 90 minutes at JOBS=2 |
| `make offset-100` | chan_cal at ss_hot over 100 samples, with the rms and worst offsets, about 50 minutes at JOBS=4 |
| `make psrr-tran` | supply rejection from a transient with the LO running against chan_psrr, samples 1 to 6 at tt, about 25 minutes at JOBS=6 |
| `make model-records` | fits the model at tt and writes its records into `doc/model/`, about 6 minutes |
| `make plots` | draws the datasheet's curves into `doc/figures/` from `build/signoff/thrax/spec/values.csv` (or `VALUES=`) and `doc/model/` |
| `make sar-flow` | the SAR through the stock OpenROAD flow in `build/sar_flow`, about a minute |
| `bash .ci/run` | installs what the check needs and runs `make check` |
