=================================
dome-ladder design review record
=================================

1. Review
=========

The plan was reviewed before any design work by reviewers who had no part
in it and saw only the specification and the plan. They worked concrete
cases through it by hand (headroom, range, stability and start-up at the
worst corner, and the CPU time of the longest run) and reported nine faults,
each with its failing case (R1 to R9). The first cut was then reviewed as at
a design review (R10 to R14), and so was the work plan for the drawn core
and the model (R15 to R19), and the plan for the quadrature version and the
other drawn cells (R20 to R24), and the plan for power-down, the drawn
quadrature cells and the macro (R25 to R29). The plan was changed as stated below. Results of
R1 to R9 come from the whole ``signoff run`` of the first cut on the
schematic netlists, or from the ``make`` target named in the table, whose
output is kept in sweeps/results. Results of R10 to R19 come from the runs
named in their rows. Results of R20 to R22 come from the runs of the
quadrature version named in their rows, on its schematic netlists, and
those of R23 and R24 from the clean-clone CI run named in their rows, with
every leaf cell of the single mixer drawn. Results of R25 to R29 come from
the clean-clone CI run at commit 6809085, with power-down in place, and the
records and runs named in their rows. The quadrature parts of R25 come with
the drawn quadrature cells, and R28 gives the contribution table and the
fifty samples, run while those cells were being drawn.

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
     - tau is the commutation window (2 over the slope of the quad's
       current steering at its crossing, from a DC sweep) over the
       differential gate slope at the crossing (from a transient of the LO
       buffer driving the quad).
     - Unit tests of the tau extraction (tests/test_model.py) and
       model_agreement at every corner (CI).
     - tau at 2.3 GHz is 31.7 ps (ff_cold) to 53.0 ps (ss_hot_lowrc), and
       the model's gain is within 0.26 dB of the transistors' at every
       corner.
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
   * - R10
     - IIP3 fell to -3.06 dBm at ss_cold and -3.15 dBm at ff_cold_highrc
       (+0.01 dBm at tt), because the undegenerated IF pair's gain (4.25 to
       7.59 dB over the corners and crossings) and its IM3 follow gm times
       the load resistor.
     - high
     - The IF pair is degenerated in res_high_po: loads of five 120 ohm
       units (600 ohm) and degeneration of two units in parallel (60 ohm)
       in dl_loads, so its gain is a ratio of like resistors. dl_core gains
       the ports isp and isn. The pair runs at about 1.5 mA a side (28
       fingers of the 5/0.3 replica in dl_bias, whose degeneration is 14
       units in series), which the power budget leaves. This is the second
       attempt at iip3_stretch.
     - ``make linearity`` before (STAGE=first_cut) and after
       (STAGE=degenerated_if), gain and iip3 at the five corners and five
       crossings, on the schematic.
     - IIP3 is +0.06 dBm (ss_cold) to +4.36 dBm (ss_hot_lowrc), +2.37 dBm
       at tt. The IF stage gain spreads 4.02 to 5.36 dB. The gain at
       ss_hot_lowrc is 8.43 dB on the schematic, and 7.96 dB on the
       extracted core (``make margins``).
   * - R11
     - The plan's 1.8 V ceiling on the AC-coupled quad gates (1.815 V at
       ss_cold) is not what harms a device.
     - medium
     - The criterion is the largest of abs(Vgs), abs(Vgd) and abs(Vds) of
       every transistor of dl_core and dl_lo_buffer over the LO period, at
       or below 1.98 V. The cg post script prints it from nets
       (core_vmax_v, lo_buffer_vmax_v).
     - ``make margins``: cg on the extracted core at the five corners and
       five crossings.
     - Core devices 1.157 V or less (ff_cold). LO buffer devices 1.978 V
       or less (ff_cold_highrc), which is the inverters' rail-to-rail swing
       at 1.98 V of supply. The pending line on the quad gate peak is
       removed.
   * - R12
     - The 0.5 V budget on the quad sources was a proxy for the pair's and
       the sub-tail's saturation, and the drawn core adds capacitance at
       those nodes.
     - medium
     - The pair's and the sub-tail's Vds less Vdsat are held at 50 mV or
       more over the LO period (LO at 0.9, 2.3 and 2.9 GHz) on the
       extracted core. The extracted devices are renumbered, so Vdsat comes
       from a ``--schematic`` run of sweeps/margins.sp at the same corner,
       point by point in time, and Vds from the extracted core's nets.
     - ``make margins`` (sweeps/results/margins_extracted.txt), five
       corners and five crossings.
     - Pair margin 0.068 V or more (ss_cold), sub-tail 0.079 V or more
       (ss_hot_lowrc), switches 0.097 V, IF pair 0.273 V. The pending line
       on the quad sources is removed.
   * - R13
     - The LO pin is capacitive and unterminated, so the quad swing rests
       on the 50 ohm source.
     - medium
     - None in the circuit, because the specification names the source.
       The datasheet gives the LO input impedance and the LO range over
       which the gain stays within 1 dB.
     - ``make lo-drive`` (-6 to +6 dBm at tt and ss_hot_lowrc, gain,
       power, and LO isolation over the 10 mismatch samples) and ``make
       lo-impedance`` (AC at tt), core extracted.
     - The gain stays within 1 dB of its 0 dBm value over the whole sweep
       (10.74 to 11.12 dB at tt, 7.52 to 8.13 dB at ss_hot_lowrc). The
       isolation is 37.4 dB or more. The power at tt rises to 13.87 mW at
       -6 dBm, because the self-biased buffer draws more with less drive.
       The LO input is 1.50 kohm in parallel with 96 fF at 2.3 GHz.
   * - R14
     - No run showed the TCT trade of linearity against power through the
       sub-tail current.
     - medium
     - The iref sweep over the range in which the stack stays saturated at
       ss_cold, with gain, IIP3, power and margins at each point, plotted
       in the datasheet with the default marked.
     - ``make tct-sweep`` (transistors, core extracted; margins on the
       schematic) and ``make model-tct`` (the model at every corner).
     - The stack stays saturated at ss_cold from 24.7 to 170.9 uA. From 25
       to 125 uA, IIP3 at tt rises from -2.16 to +2.77 dBm and the power
       from 5.7 to 14.7 mW. Above 125 uA the switches and the IF pair leave
       saturation first and IIP3 falls. The default of 100 uA gives +2.34
       dBm for 12.48 mW. Through the model, IIP3 at 100 uA is -0.09 dBm
       (ss_cold) to +4.80 dBm (ss_hot_lowrc). The model refuses its fit at
       three points at the top of the trade (ss_cold at 165 uA, ss_hot at
       150 and 165 uA), where its stages' AC and DC gains part by more
       than 5%. These stay as listed misses.
   * - R15
     - The cg, bias and nf benches named devices inside dl_core, which are
       renumbered once it is extracted.
     - high
     - The cg bench saves nets only, with the inner nets tail, sp and sn
       labelled in the layout. The bias bench runs with ``--schematic``
       (``make bias-corners`` too). The nf bench no longer splits the noise
       by instance names: a third .noise run holds the quad gates at
       ground, and its output is the noise after the quad.
     - ``signoff sim`` of cg at tt on the extracted core, then the whole
       CI.
     - cg at tt reads 11.02 dB on the extracted core against 11.35 dB on
       the schematic. The nf split by nets reads 14.83 dB at tt on the
       schematic against 14.82 dB from the instance names. The clean-clone
       CI run at commit 9848fa4 runs every bench of the whole mixer on the
       extracted core without a missing vector.
   * - R16
     - A fault planted in cells/dl_core.spice is not simulated once the
       layout stands in for it.
     - high
     - quad_miswired patches layout/dl_core.tcl as well, the same slip in
       both, and its build step is ``make layout``.
     - The faults check of the whole CI; before it, the patch applied to a
       copy and cg at tt.
     - The copy gives -59.9 dB at tt, so cg_tt fails. The faults check of
       the clean-clone CI run at commit 9848fa4 catches it.
   * - R17
     - Degenerating the IF pair changes dl_core's ports, and a layout drawn
       from the old netlist would fail LVS late.
     - medium
     - The topology and the port list (isp and isn added, resistors kept in
       dl_loads) were settled before the layout was drawn.
     - LVS of the drawn core in ``signoff run
       signoff/dome_ladder_core.toml``.
     - 9 devices (after parallel devices merge) and 14 ports match.
   * - R18
     - The model rows get no mismatch models from their header, so the
       feedthrough term has no offset to work from.
     - medium
     - The model takes the offset spread from the kit's matching
       coefficient of the threshold and the pair's gate area, read from the
       simulated netlist, and prints it.
     - The model bench at every corner (CI).
     - sigma of 2.24 mV for 4.5 um2, and a 3-sigma isolation of 40.7 dB or
       more at 0.9 GHz. The plain coefficient leaves out a factor of about
       1.4 that the kit's model library adds at 0.15 um, so the term is
       about 3 dB optimistic against the lo_ft row's samples (40.3 dB).
   * - R19
     - sweeps/sweeps.toml listed dl_core as a schematic, so the sweeps
       would run a core with neither wire loads nor extraction.
     - medium
     - sweeps/sweeps.toml gives dl_core the same layout as
       signoff/dome_ladder.toml.
     - ``make crossings-extracted`` and ``make margins``, on the extracted
       core.
     - At the five crossings the extracted core gives 8.87 dB
       (ff_hot_lv_lowrc) to 13.72 dB (ff_cold_highrc) at 2.4 GHz, flat
       within +0.27 and -0.15 dB from 1.0 to 3.0 GHz, 0.30 to 0.40 dB
       below the schematic without wire loads (``make crossings-extracted``
       against ``make crossings``). The
       schematic crossings of the bias, loop, start-up, cg and iip3 benches
       all pass their rows' limits: sub-tail ratio 19.82 to 20.23, phase
       margin 79.9 deg or more, settling 244 ns or less, IIP3 +0.34 dBm or
       more.
   * - R20
     - At 25% duty a path's two quad loads carry a common-mode square wave
       at 2 f_LO that the differential drain filter does not touch. The
       quad drains would swing down to about 0.79 V at LO 0.9 GHz and
       ss_cold, and the untailed IF pair would be cut off for part of every
       cycle.
     - high
     - Each quad drain has its own 0.9 pF to vdd in dl_loads_iq, and the
       loads are 810 ohm. iq_cg prints the quad-drain minimum and the IF
       pair's least Vds over the LO period, and sweeps/iq_margins.sp the
       IF pair's Vds less Vdsat.
     - iq_cg at every corner in CI, and ``make iq-margins`` at ss_cold and
       ss_hot.
     - At LO 0.9 GHz and ss_cold the quad drains stay at 1.097 V or more
       and the IF pair at 0.265 V over Vdsat (``make iq-margins``). The
       first cut's 1080 ohm loads gave 0.923 V (failure notes, section
       1.12).
   * - R21
     - The planned 20 mW power row lay below the single mixer's measured
       blocks.
     - high
     - The row is 22 mW, with the IF stages at 1.25 mA a side and the LO
       chain sized for the phase gates it drives.
     - power_iq_tt in CI, and ``make iq-power-blocks`` at tt.
     - 20.88 mW at tt: bias 0.56, LO inverters 4.78, phase gates 2.79, RF
       stage 3.64 and each IF stage 4.55 mW. The LO chain first drew
       10.1 mW (failure notes, section 1.13).
   * - R22
     - DC-coupled phases would cross near the threshold and pull sp and sn
       below zero at every handover, and a stopped LO would leave the
       gates undefined.
     - high
     - The phases are AC-coupled to the switch gates and biased from vglo
       through 24 kohm. The phase trial at ss_cold and LO 2.9 GHz chose
       CMOS NOR gates (failure notes, section 1.10).
     - ``make iq-trial`` at ss_cold, tt and ss_hot, the operating point
       with the LO stopped in iq_startup at every corner in CI, and the
       conducting switch's margin in ``make iq-margins``.
     - At ss_cold and 2.9 GHz the four phases are 23.8% wide and equal
       within 0.01 ps, adjacent phases hand over 0.072 V above vglo, and
       sp and sn stay at 0.636 V or more. With the LO stopped every switch
       gate rests at vglo and sp and sn sit at 0.592 V or more. The
       conducting switch keeps 0.072 V over Vdsat at ss_hot and 0.137 V
       at ss_cold with the LO at 0.9 GHz, its worst frequency.
   * - R23
     - Drawing the other cells would leave benches reading inner nets that
       are no longer labelled, and termination_narrow patching a schematic
       that is no longer simulated.
     - high
     - Every inner net that a bench reads is labelled on metal in its
       layout: tail, sp and sn of dl_core, pgate and nx of dl_bias, inp and
       inn of dl_lo_buffer. termination_narrow now patches the layout
       script of dl_rf_input as well, the legs drawn with the 0.35 um
       generator in both. dome_ladder_iq.toml gives dl_bias and dl_rf_input
       their layouts too.
     - ``signoff sim`` of cg and startup at tt with each cell's layout key,
       then the whole CI run.
     - In the clean-clone CI run at commit cca3dbb, every bench of
       dome_ladder.toml runs on the five extracted cells and every row but
       the stretch row nf_dsb is met. termination_narrow is caught at
       ss_cold (iip3_model, -5.48 dBm), quad_miswired and
       if_sources_joined as before, and the new layout fault
       termination_cold_ends_open of the RF input's configuration by its
       S11 row (-0.14 dB). dome_ladder_iq.toml passes with dl_bias and
       dl_rf_input extracted.
   * - R24
     - Two 10-sample rows of the quadrature version at five corners would
       take the whole of CI past 60 minutes.
     - medium
     - irr samples tt, ss_cold and ss_hot, and lo_isolation_iq tt,
       ss_hot_lowrc and ff_cold. ``make iq-mismatch`` runs the other two
       corners of each and records them.
     - The run times of the clean-clone CI run in the README.
     - In the clean-clone CI run at commit cca3dbb, with every cell of the
       single mixer drawn, the whole of ``.ci/run`` took 1220 s of wall
       time on 8 cores: the whole mixer 806 s, the quadrature version
       293 s, the five cell configurations 101 s together. Nothing had to
       move to a make target.
   * - R25
     - The single mixer drew 12.70 mW at tt with every cell extracted, so
       the macro's budget of 12.6 mW was broken before any wire was drawn,
       and the quadrature version had little of its 22 mW left for the
       drawn LO chain.
     - high
     - Power-down brings the single mixer to 12.4 mW or less at tt on the
       extracted cells, each saving tried with its cost in gain and IIP3;
       the low-power iref setting is left to the recorded TCT trade; the
       quadrature LO chain gets wiring budgets before it is drawn.
     - power_tt; ``make power-blocks`` and ``make iq-power-blocks``; the
       savings tried on the schematic (failure notes, section 5.2).
     - power_tt reads 12.23 mW, 0.77 mW under the locked 13 mW and
       0.17 mW under 12.4 mW. The power-by-block record (commit 3f5204b)
       puts 0.24 mW of the saving in the LO buffer, whose redrawn output
       columns and header drop lower its load and swing, and 0.23 mW in
       the IF stage, whose bias replica is 10% wider. That replica cost
       0.13 dB of the lowest gain (7.73 dB at ss_hot_lowrc) and 0.06 dB of
       IIP3 at tt (+2.26 dBm). A replica one unit longer raised the power
       instead and was dropped. The quadrature version reads 20.25 mW with
       its cells as schematics; its extracted figure and the macro's come
       with those drawings.
   * - R26
     - Pulling the LO inverters' inputs or feedback ends to a rail either
       fights the inverter, leaves a DC path through the feedback
       resistor, or lets the running LO put 2.32 V across a PMOS at
       ff_cold.
     - high
     - A PMOS header from vdd to a local LO rail, switched by enb and
       decoupled by MIM, held at vss by a 1 um NMOS with en low; 260 um in
       dl_lo_buffer and 600 um in dl_lo_iq, whose rail also feeds the
       phase gates.
     - pd_current and pd_stress at every corner with the LO at 0.9 GHz;
       power_tt, lo_buffer_pm and lo_iq_pm with the header in place.
     - The off current is 0.051 uA at worst in the single mixer and
       0.143 uA in the quadrature version (ss_hot), against 10 uA. The
       headers drop 20.8 mV (drawn buffer) and 22.6 mV (quadrature chain,
       schematic) at tt, under 25 mV, after 200 and 450 um dropped 27.3
       and 30.0 mV (failure notes, section 5.3). lo_buffer_pm is 78.7 deg
       and lo_iq_pm 80.7 deg at worst. No PMOS of the LO chain is
       overstressed, but pd_stress misses at ff_cold in both top cells
       (2.024 and 1.988 V), on a quad switch whose gate takes the LO's
       residual below vss while its drain sits at vdd; three recorded
       attempts (failure notes, section 3.5) leave it on the pending list.
       Left floating, the rail sat near 0.49 V and passed the LO (failure
       notes, section 5.1). The quadrature trial (``make iq-trial``) was
       not run again with the header; iq_cg and irr at ss_cold ran with it.
   * - R27
     - The fixtures fed iref from vdd, so the 100 uA reference flowed from
       vdd to vss with en low and the off current could never read under
       10 uA, nor the shut-down threshold be reached.
     - high
     - The mode benches feed iref from a supply of its own at the vdd
       value; pd_current and shut-down read the vdd pin alone; the
       reference current with en low is printed as its own figure. The
       power rows keep it.
     - pd bench of both top cells at every corner (datasheet, section 8).
     - With en low the reference supply delivers 100 uA at every corner
       into the iref pin, held at 0.027 V or less, while the vdd pin
       draws 0.005 to 0.143 uA. Shut-down reaches 1% of the vdd pin's on
       current in 22 to 47 ns (single mixer) and 39 to 86 ns (quadrature).
   * - R28
     - Image rejection was budgeted on one draw of ten samples, and the
       worst of ten moved from 41.7 to 37.3 dB when two shared cells were
       extracted, because the draws were reassigned.
     - medium
     - A one-sigma contribution table of each matched group, predicted
       sigmas of 0.046 dB and 0.15 degrees or less at tt and ss_cold, and
       50 recorded samples at tt and ss_cold with at most one under 40 dB.
     - ``make iq-contributions`` and ``make iq-contribution-attempts``
       (sweeps/results/iq_contributions.txt, irr_attempt_1.txt to
       irr_attempt_3.txt); ``make iq-irr-50`` (sweeps/results/
       iq_irr_50.txt); ``make iq-draws``.
     - The contribution table (ported-design note, section 9, commit
       dbef773) predicts sigmas of 0.062 dB and 0.223 degrees at tt and
       0.081 dB and 0.317 degrees at ss_cold. Gain error comes mostly from
       the LO inverters and the phase gates' second-input NMOS, phase error
       from the switches and the quad loads. Fifty samples at each corner
       (``make iq-irr-50``, dl_bias, dl_rf_input and dl_loads_iq
       extracted) give 0.077 dB and 0.20 degrees at tt and 0.096 dB and
       0.25 degrees at ss_cold, within about 25% of the prediction, with 3
       and 4 samples under 40 dB (worst 37.77 and 35.01 dB). Three resize
       attempts reached 0.050 dB and 0.261 degrees at best at ss_cold, the
       phase held by the switches against the slow phase edges, for
       1.54 mW and 0.9 dB of gain; none is adopted yet, and the stretch row
       stays pending (failure notes, section 3.6). ``make iq-draws`` had
       shown that the same seed gives every quadrature transistor another
       threshold offset once a shared cell's device count changes.
   * - R29
     - With every cell extracted, a long wake-up row, the shut-down and
       off-current rows of both versions and the stress row would have
       added 45 to 50 minutes to CI, past 150 core-minutes.
     - medium
     - Wake-up split into a bias part with the LO stopped and a tone run
       capped at 400 ns; off current from a 20 ns transient; shut-down
       capped at 260 ns; each new bench timed at its slowest corner before
       it joined a row; CI at 60 minutes or less on 8 cores and 150
       core-minutes or less.
     - ``signoff sim`` of each new bench at its slowest corner; the run
       times of the clean-clone CI runs in the README.
     - Timed once before joining, on the extracted cells: pd 17 s, wake_up
       46 s and shut_down 28 s at their slowest corners. In the CI run at
       commit 6809085 the six new benches cost 6.3 core-minutes, and the
       whole of ``.ci/run`` took 1258 s of wall time and 133.3
       core-minutes. The first CI run with power-down (commit 3f5204b)
       was estimated at about 163 core-minutes, because the extracted
       cells' new devices slowed every transient by about 19% and two
       faults reran the model bench at five corners; the faults now aim at
       one-corner copies of their rows.
