Design review
=============

The plan was reviewed before design work began, and again later by reading
alone. Each failing case below was worked through step by step, the plan was
changed to remove it, and a bench or run now covers it. Figures come from
``bash .ci/run`` on a clean clone of commit 3840d8d (its ``signoff run
signoff/thrax.toml``) on the schematic, worst over tt, ss_hot, ss_cold and
ff_cold, unless marked otherwise.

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
       Worst over the four corners: input common mode 6.4 mV above vcm, switch overdrive 507 mV, tail margin 295 mV, all at ss_cold.
   * - 2
     - Calibrating with the LO held leaves R1 open, so the amplifier offset
       is trimmed at a noise gain of one and returns multiplied by
       1 + Rf/R1 while receiving.
     - blocking
     - cal closes a kit switch across the amplifier inputs, so both states
       share the noise gain. The trimmed offset is measured while receiving.
     - chan_cal: offset_after_mv over 100 ns of running LO after done.
       At most 9.6 mV over the 60 samples of ss_hot, ss_cold and ff_cold, once the LO buffers' skew was removed (see the design notes).
   * - 3
     - In the cal state the held switch, a DC block and Ld put a zero in the
       feedback factor near crossover, so the loop rings at the decisions.
     - serious
     - The input short keeps the feedback factor flat. bbamp_loop takes the
       worse of the receive and cal terminations.
     - bbamp_loop (pm_dm_deg, pm_cm_deg), chan_cal (settle_mv).
       Phase margin at least 82.6 deg (differential) and 50.6 deg (common mode), both at ff_cold; settle_mv at most 0.02 mV.
   * - 4
     - A filter capacitor on the mixer side of R1 is commutated to RF and
       loads the tank, costing 2 to 6 dB of conversion gain.
     - blocking
     - No capacitor on the mixer side of R1.
     - chan_rx prints lna_gain_db while receiving, against lna_sp.
       lna_gain_db 19.8 dB at tt in chan_rx.
   * - 5
     - The Q load returned to ground, so the I and Q mixers sat at different
       DC levels and the tank saw unequal loads.
     - minor
     - thrax_bbamp brings out vcm and thrax_qload returns to it.
     - chan_op: iq_dc_mv. At most 6.4 mV (ss_cold).
   * - 6
     - With rf_n returned to vss and the LO held, vdda ripple reached one
       summing node only, giving 16 dB of rejection in every sample.
     - blocking
     - rf_n returns to vdda. chan_psrr runs receiving, with both LO phases of
       each quad high as the AC stand-in for commutation.
     - chan_psrr at tt over 20 seeds. Worst sample 54.0 dB.
   * - 7
     - An input Q of 2 with a 2 nH bond wire needs 11 nH of Ls and gives a
       noise figure near 8.5 dB.
     - blocking
     - Match chosen for noise at a Q near 0.6 with Cd beside Cgs.
     - lna_noise and lna_sp at every corner; lna_la. NF 1.7 to 3.6 dB, S11 at most -12.2 dB over the band.
   * - 8
     - A running LO through the whole calibration costs 2 to 6 minutes a run
       and breaks the CI time.
     - budget
     - The bench LO is static until 6.2 us and runs for 200 ns. lobuf_hold
       shows the hold against a running LO.
     - CPU time of every bench in the CI log; lobuf_hold. The longest runs are chan_rx (231 s) and chan_cal (114 s) of CPU time, and the whole CI run takes 1012 s on 8 cores.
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
     - lobuf_hold (hold_droop_mv). At most 0.12 mV from the rails at every corner.
   * - 5
     - Once the cells are drawn, the wires between them are in no netlist.
     - moderate
     - The core is to be drawn as one parent cell with its wires.
       thrax_channel keeps estimated cw capacitors on the inter-cell nets.
     - Not built yet: the layout is listed as pending.
