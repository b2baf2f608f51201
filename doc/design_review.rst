=================================
dome-ladder design review record
=================================

1. Review
=========

The plan was reviewed before any design work by reviewers who had no part
in it and saw only the specification and the plan. They worked concrete
cases through it by hand (headroom, range, stability and start-up at the
worst corner, and the CPU time of the longest run) and reported nine faults,
each with its failing case. The plan was changed as stated below. Every
result quoted here comes from the whole ``signoff run`` of 2026-12-23 on the
schematic netlists, or from the ``make`` target named in the table, whose
output is kept in sweeps/results.

2. Findings
===========

The findings, their fixes and the runs that cover them are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 18 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - What the run showed
   * - R1
     - Quad gates DC-coupled to the self-biased inverters cross at the trip
       point (0.81 V at ss_cold), so the quad sources fall to 0.1 to 0.3 V and
       the RF pair and sub-tail leave saturation, with the LO stopped and for
       part of every LO period.
     - high
     - The LO buffer outputs are AC-coupled (60 fF MIM) to the quad gates,
       which are biased through 35 kohm from vglo. vglo is a Vgs multiplier
       in dl_bias (1.66 Vgs of a 2/0.3 device), which holds the quad sources
       at 0.51 to 0.59 V with the LO stopped.
     - bias bench at every corner (``make bias-corners``, in CI); cg bench
       minima over the LO period, LO at 0.9 and 2.9 GHz.
     - LO stopped: pair Vds less Vdsat 0.084 V or more, sub-tail 0.080 V or
       more, quad sources 0.515 V or more. LO running: pair margin at ss_cold
       0.067 V (LO 0.9 GHz) and 0.110 V (LO 2.9 GHz). With the LO running at
       ss_cold the quad sources dip to 0.445 V (LO 0.9 GHz), under the
       plan's 0.5 V, while the pair stays saturated, and the quad gates peak
       at 1.815 V. Both are on the pending list.
   * - R2
     - The LO inverter's feedback resistor lay inside the cell, so no bench
       could break the loop and lo_buffer_pm could not be measured.
     - high
     - dl_lo_buffer brings out xop, xon, fbp and fbn, and the top cell ties
       them. The lo_loop bench builds its own copy of the leaf cells with
       Tian's voltage and current injections at the break, dl_core as the
       load.
     - lo_loop at every corner (CI); ``make lo-injection`` at tt and ss_cold.
     - Phase margin 81.2 deg (ss_cold) to 99.9 deg (ff_cold). A voltage
       injection alone reads 99.1 deg against 95.3 deg at tt and 93.8 deg
       against 81.2 deg at ss_cold, so the single injection is optimistic.
   * - R3
     - iref is fixed while the poly loads follow the resistor corner, so gain
       at ss, 1.62 V, 85 C with low resistors fell to about 4.6 dB in the
       plan.
     - high
     - The fifth corner ss_hot_lowrc is locked, and every all-corner row
       holds there.
     - cg at ss_hot_lowrc (CI).
     - 8.58 dB at 2.4 GHz, the lowest gain of the five corners.
   * - R4
     - Load drops grow 4 to 6% from -40 C to 85 C, so the top of the stack is
       tightest at ss_hot.
     - medium
     - The quad load (540 ohm) keeps its drop at 0.6 V or less at ss_cold,
       and the IF load (900 ohm) keeps the IF drains at 0.75 V or more at
       ss_cold and ss_hot.
     - cg margins over the LO period at ss_cold and ss_hot (CI); bias bench.
     - Switch margin 0.097 V (ss_cold) and 0.066 V (ss_hot), IF margin
       0.289 V and 0.275 V. LO stopped: quad drains 0.988 V and IF drains
       0.793 V at ss_hot.
   * - R5
     - The model's tau taken as the buffer's edge time gives a wrong
       switching loss, more than the 1 dB agreement limit.
     - medium
     - The model will take tau as the commutation window over the
       differential gate slope at the crossing.
     - Unit test of the tau extraction and model_agreement at tt and
       ss_cold.
     - Not run. The model is not built yet, and this finding is on the
       pending list with it.
   * - R6
     - A stacked cascode reference needs 1.77 V at ss_cold and its mirror
       device sits at 0.79 V of Vds against the sub-tail's 0.25 V, so the
       sub-tail runs 11 to 18% low.
     - medium
     - Wide-swing reference: a sub-tail unit (10/0.3) under an RF pair finger
       (3/0.15, gate vgrf) and a switch finger (6.4/0.15, gate vglo), with
       its gate on the iref node, so the unit sits at the sub-tail's Vds.
     - bias bench at every corner; ``make iref-sweep`` (50 to 150 uA, tt and
       ss_cold).
     - Sub-tail current 19.83 to 20.22 times iref, iref pin 0.79 to 0.84 V
       (0.78 V or more below vdd). Over the iref sweep the ratio stays at
       20.00 to 20.29.
   * - R7
     - The RF pair's offset is commutated to f_LO, about 30 mV peak at the
       quad drains in the worst of 10 samples in the plan.
     - low
     - RF pair W times L of 4.5 um2 (30/0.15), and lo_ft runs the LO at
       0.9 GHz.
     - lo_ft with 10 samples at every corner (CI); ``make lo-ft-band`` at
       0.9, 2.3 and 2.9 GHz at tt.
     - Worst isolation 37.1 dB (ff_cold). At tt: 40.4, 55.1 and 58.9 dB at
       0.9, 2.3 and 2.9 GHz, and at most 13.5 mV of f_LO at the quad drains.
   * - R8
     - The CI time budget left out the fault reruns and gave some benches no
       whole window after settling.
     - low
     - 60 ns runs with 50 ns of settling, and the planted fault aimed at
       cg at tt.
     - Per-run times of the whole signoff run, in the README.
     - 325 core-seconds and 42 s of wall time on 8 cores for the spec
       check, 16 s for the fault, 66 s for the whole of ``.ci/run``.
   * - R9
     - The noise sum left out the IF stage, and averaging frozen-switch
       .noise results reads about 0.9 dB low against the DSB reference.
     - low
     - The nf bench takes noise ahead of the quad at the RF and noise after
       it at the IF, scales both to the DSB reference by pi^2/8, and prints
       the result as an estimate that leaves out commutation noise.
     - nf at every corner (CI, stretch row).
     - At tt the frozen-state output noise is 22.6 nV/rtHz against a DSB
       reference of 4.01 nV/rtHz, an estimate of 15.0 dB. The stretch row
       is unmet (13.9 to 16.9 dB) and is on the pending list.
