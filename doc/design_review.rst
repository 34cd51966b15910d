Design review
=============

The plan was reviewed before design work began, again later by reading
alone, a third time on the landed channel and a fourth time on the release
with the core drawn. Each failing case below was worked through step by step,
the plan was changed to remove it, and a bench or run now covers it. Figures
in the first three reviews come from ``bash .ci/run`` on a clean clone of
commit 2e55686, and those of the fourth from the same on commit f33fdd2 (its
``signoff run`` on each configuration), with the LNA, the LO buffers and the
mixers extracted, worst over tt, ss_hot, ss_cold and ff_cold, unless marked
otherwise. Later changes moved some figures of the first three reviews, and
the README gives them as they now stand.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the mixer side AC coupled no current flows in R1, so the amplifier
       inputs sit at the output common mode plus the DAC shift. At 0.95 V the
       lvt switches have no overdrive at ss_cold and 1.71 V.
     - blocking
     - Output common mode vcm = 0.45 V, lvt PMOS input pair, PMOS comparator
       pair, switches sized for 0.4 V of overdrive.
     - chan_op at every corner: in_cm_mv, sw_vov_mv, tail_margin_mv.
       Worst over the four corners: input common mode 6.0 mV above vcm, switch overdrive 508 mV, tail margin 295 mV, all at ss_cold.
   * - 2
     - Calibrating with the LO held leaves R1 open, so the amplifier offset
       is trimmed at a noise gain of one and returns multiplied by
       1 + Rf/R1 while receiving.
     - blocking
     - cal closes a kit switch across the amplifier inputs, so both states
       share the noise gain. The trimmed offset is measured while receiving.
     - chan_cal: offset_after_mv over 100 LO periods after 100 ns of running LO.
       At most 8.7 mV over the 60 samples of ss_hot, ss_cold and ff_cold (see the third review for the offset that appears only while receiving).
   * - 3
     - In the cal state the held switch, a DC block and Ld put a zero in the
       feedback factor near crossover, so the loop rings at the decisions.
     - serious
     - The input short keeps the feedback factor flat. bbamp_loop takes the
       worse of the receive and cal terminations.
     - bbamp_loop (pm_dm_deg, pm_cm_deg), chan_cal (settle_mv).
       Phase margin at least 82.6 deg (differential) and 50.6 deg (common mode), both at ff_cold; settle_mv at most 0.79 mV over the corners and samples.
   * - 4
     - A filter capacitor on the mixer side of R1 is commutated to RF and
       loads the tank, costing 2 to 6 dB of conversion gain.
     - blocking
     - No capacitor on the mixer side of R1.
     - chan_rx prints lna_gain_db while receiving, against lna_sp.
       lna_gain_db 19.3 dB at tt in chan_rx.
   * - 5
     - The Q load returned to ground, so the I and Q mixers sat at different
       DC levels and the tank saw unequal loads.
     - minor
     - thrax_bbamp brings out vcm and thrax_qload returns to it.
     - chan_op: iq_dc_mv. At most 6.0 mV (ss_cold).
   * - 6
     - With rf_n returned to vss and the LO held, vdda ripple reached one
       summing node only, giving 16 dB of rejection in every sample.
     - blocking
     - rf_n returns to vdda. chan_psrr runs receiving, with the LO held in
       each phase in turn as the AC stand-in for commutation (third review).
     - chan_psrr at tt over 20 seeds. Worst sample 49.6 dB.
   * - 7
     - An input Q of 2 with a 2 nH bond wire needs 11 nH of Ls and gives a
       noise figure near 8.5 dB.
     - blocking
     - Match chosen for noise at a Q near 0.6 with Cd beside Cgs.
     - lna_noise and lna_sp at every corner; lna_la. NF 1.8 to 3.9 dB, S11 at most -12.4 dB over the band, on the extracted core.
   * - 8
     - A running LO through the whole calibration costs 2 to 6 minutes a run
       and breaks the CI time.
     - budget
     - The bench LO is static until 6.2 us and runs for 141 ns. lobuf_hold
       shows the hold against a running LO.
     - CPU time of every bench in the CI log; lobuf_hold. With the extracted core the longest runs are chan_rx (307 s) and chan_cal (159 s) of CPU time, and the whole CI run takes 1389 s on 8 cores.
   * - 9
     - An unsynchronised reset release can let the SAR bits leave reset on
       different edges.
     - minor
     - Two-flop reset synchroniser.
     - sar_reset (not built yet, listed as pending).
   * - 10
     - The SAR clock kept toggling at 10 MHz, the IF of the test tone.
     - minor
     - The SAR clock stops through a kit clock gate after done.
     - chan_rx runs with the bench clock present and both gates closed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With both outputs near vdda after a supply dip, Rf pulls the inputs up
       and the PMOS pair cuts off. No CMFB path can restore the outputs.
     - serious
     - Lvt PMOS detectors compare each output with vcm and turn on NMOS pull-downs on both outputs when the output common mode is far above vcm.
     - bbamp_start. From a ramp, from both outputs at vdda, and after a dip to 0.8 V the output common mode ends within 7.0 mV of vcm (bb_startup, worst ss_cold). A copy of the tt netlist without the pull-downs also recovered (3.3 mV), so the latched state was not reproduced in this design, and the pull-downs stay as a guard.
   * - 2
     - An 8-cycle wait after reset ends before the bias and loops settle, and
       the wrong code is held.
     - serious
     - The SAR waits 24 cycles. rst_n stays low until the supply is in range.
       The 8-cycle version was not simulated.
     - chan_cal starts with a 1 us supply ramp and releases reset at its
       end. Done at 3.15 us at every corner, with the code found from the ramp.
   * - 3
     - Measuring bandwidth through the mixer's series DC blocks with the LO
       static makes a band-pass that passes a slow amplifier.
     - serious
     - bbamp_ac sets both LO phases high and injects a differential test
       current at the summing nodes.
     - bbamp_ac. 24.7 MHz at ss_hot, the worst corner.
   * - 4
     - No bench runs the LO during hold, so a broken hold passes.
     - serious
     - lobuf_hold toggles the LO inputs with hold high on both buffers.
     - lobuf_hold (hold_droop_mv). At most 0.28 mV from the rails at every corner.
   * - 5
     - Once the cells are drawn, the wires between them are in no netlist.
     - moderate
     - The core is drawn by one klayout.db script, and each block draws the
       wires that leave it up to its neighbour's pins (the tank line to both
       mixers, the LO lines to the switch gates), so its own extraction holds
       them. thrax_channel keeps estimated capacitors only on the baseband
       and output nets, outside the core.
     - The configurations of thrax_lna, thrax_lobuf, thrax_mixer and
       thrax_core (DRC, LVS, extraction), and every bench of the channel on
       the extracted blocks.

Third review
------------

The landed channel was reviewed from a clean clone, by running the CI and
reading the netlists, benches and waveforms. Each finding is listed with the
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The offset after calibration exceeded the offset before it in 24 of
       60 samples. A 100-sample chan_cal at ss_hot had an rms of 4.5 mV and a
       worst of 11.3 mV after calibration, three sigma 13.4 mV against 15 mV.
       The LO buffers' p and n paths skew with mismatch, and calibration runs
       with the LO held, so it can't see the result.
     - serious
     - The LO buffers' first three stages are four, four and two times wider,
       found by shifting one threshold at a time in copies of the channel.
     - ``make offset-100`` (schematic): 2.75 mV rms and 5.49 mV worst after
       calibration. offset_trimmed in CI (extracted core): 8.7 mV worst
       over 60 samples, ss_hot sample 6.
   * - 2
     - The channel's noise figure is 17.9 to 20.3 dB against the 8 dB
       stretch row.
     - stretch
     - Three recorded attempts (a quieter amplifier, half the impedance level
       of R1 and Rf, more gain into the tank) reached 17.2, 18.8 and 18.2 dB
       at tt, and 14.1 dB together. None was adopted, so the interface
       between the mixer and the amplifier is unchanged.
     - chan_nf (stretch row, listed as missed in signoff/pending); the design
       notes hold the attempts.
   * - 3
     - The DAC step fell to 147 nA at ss_cold, because the beta multiplier's
       current follows 1/(mobility R squared).
     - moderate
     - The DAC reference is vdda/4 across a resistor of Rf's width, held by
       its own loop, so the step at the output follows vdda alone. dac_lsb is
       held at the amplifier's output.
     - dac_step (3.47 to 3.90 mV over the corners), bias_loop
       (79.3 degrees at worst), bias_start (0.50 us at worst).
   * - 4
     - The common-mode loop has 50.6 degrees of phase margin at ff_cold, and
       extraction could take some of it.
     - minor
     - None. The amplifier is not in the drawn core, so extraction does not
       reach it, and the crossings keep the margin at 48.3 degrees or more.
     - bbamp_loop (50.6 degrees at ff_cold); doc/crossings.md.
   * - 5
     - The tank frequency depends on the coils' Q and substrate capacitance,
       which the corners never move.
     - moderate
     - ``make crossings`` runs the coils at Q 7 with 100 fF and Q 13 with
       25 fF. S11, the noise figure and the conversion gain hold their rows
       (worst -8.3 dB, 4.30 dB and 23.4 dB), and the gain peak leaves the
       2.40 to 2.48 GHz window of the stretch row.
     - doc/crossings.md.
   * - 6
     - chan_psrr (both LO phases high) read 59.1 and 60.1 dB where transient
       copies of chan_rx with the LO running gave 51.6 and 54.2 dB.
     - moderate
     - Both phases high give the average of the two LO phases, whose outputs
       largely cancel. chan_psrr now holds the LO in each phase in turn and
       takes the worse, which bounds the commutated response from below.
     - chan_psrr (49.6 dB, tt sample 6); ``make psrr-tran`` on samples 1 to 6: 50.7 dB in the
       transient against 49.6 dB in chan_psrr on the worst sample.

Fourth review
-------------

The release at commit c9acbc8 was run from a clean clone on a second
machine, and its netlists, layout pictures and waveforms were read. Each
finding is listed with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The whole check took 84 minutes (617 CPU-minutes) on the second
       machine and failed, because model_fit had not finished after its
       20-minute time-out at two corners. chan_cal's 64 runs took 429
       CPU-minutes, 84% of their time points in the 141 ns of running LO,
       and the extracted LNA was simulated finger by finger.
     - blocking
     - The drawn blocks are simulated from Magic's extraction with parallel
       devices merged, the DAC's parallel units are one device each,
       chan_cal's running LO lasts 60.5 ns (40 ns of settling, shown on six
       ss_hot samples, then 50 LO periods), and model_fit runs its
       simulations one after another with shorter receive transients. No
       corner, sample, bench or row was dropped.
     - Every bench of ``signoff/thrax.toml`` at tt, run side by side on one
       machine against c9acbc8 and weighted by its runs: 166 against 620
       CPU-minutes, a ratio of 0.267 (design notes, "Run time").
       ``.ci/run`` on f33fdd2: 1659 s on 8 cores, 181 CPU-minutes, SIGNOFF PASS on
       every configuration.
   * - 2
     - A command or deck within a factor of three of its time-out when the
       whole check runs on 8 cores.
     - serious
     - model_fit's time-out is 45 minutes for its serial simulations, and
       every other run keeps the default of 30.
     - The same CI run: model_fit took at most 593 s (ff_cold) of its 45 minutes,
       and chan_rx, the longest deck, at most 337 s (ff_cold) of its 30.
   * - 3
     - lna_la's f0 was the first capacitive-to-inductive turn of the input
       reactance. At ss_hot it landed on a crossing at 4.86 GHz, so
       f0_shift_mhz read +210.8 MHz against -2062 to -2343 MHz elsewhere.
     - moderate
     - The resonance of each case is the frequency of least abs(S11) over the
       sweep, printed for La as designed and shorted.
     - lna_la at every corner: f0 2.52 to 2.68 GHz with La as designed and
       2.79 to 2.94 GHz shorted, a shift of -266 to -273 MHz.
   * - 4
     - chan_nf counted both sidebands' source noise in the LNA's factor but
       one sideband's in the baseband's excess: 19.67 dB printed at tt,
       16.75 dB double sideband, 19.76 dB single sideband.
     - moderate
     - nf_db is the double-sideband figure, F = F_LNA + N_bb / (2 G N_src),
       and nf_ssb_db the single-sideband figure beside it (B. Razavi, RF
       Microelectronics, 2nd ed., Section 6.1.2).
     - chan_nf at every corner: 15.2 to 17.3 dB double sideband, 18.2 to
       20.3 dB single sideband (stretch row, still missed, in
       signoff/pending).
   * - 5
     - The SAR keeps the last code with out_p > out_n, so the residual lay
       between zero and one step above zero, +2.2 mV on average.
     - minor
     - A half unit of the DAC, steered by cal, raises the output by half a
       step while calibrating, so the kept code leaves the receive offset
       within half a step of zero.
     - chan_cal over the 60 samples of ss_hot, ss_cold and ff_cold: signed
       mean +0.44 mV, 2.57 mV rms, 7.0 mV worst (ss_hot sample 3). The
       model's calibration record (``make model-records``): every input offset inside the range but one ends
       between -1.61 and +1.81 mV; +5 mV ends one code low (4.31 mV), a miss of
       the record described in doc/model.md.
   * - 6
     - The model gives an IIP3 of -8.3 dBm at tt where a two-tone run on the
       transistors gives about -3 dBm.
     - moderate
     - Not fixed yet. The model is rebuilt with the current-mode receive
       path, and its IIP3 is then checked against a two-tone run on the
       transistors.
     - Open. iip3 is a stretch row and is still printed from the model.
   * - 7
     - The documents gave supply rejection without naming code 32, a shallow
       La-shorted minimum as a resonance, and no settling after done.
     - minor
     - Each is stated in the README and the datasheet.
     - lna_la's s11_min_shorted_db, CI run of a4ea915.
