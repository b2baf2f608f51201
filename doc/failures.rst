======================
dome-ladder failures
======================

1. Design failures
==================

Each failure met while building the mixer is listed with its cause and fix.
Figures are from the runs named, on the schematic netlists unless a run on
the extracted core is named.

1.1 Bias levels on poly resistors moved with the resistor corner
-----------------------------------------------------------------

The first cut made vgrf and vglo as replicas (an RF-pair finger and a switch
finger) stacked on res_high_po carrying a fixed copy of iref. With the LO
stopped, the quad sources sat at 0.437 V at ss_cold, and the sub-tail and
pair margins fell to 0.041 and 0.045 V at ss_hot_lowrc (bias bench). A fixed
current in a poly resistor moves by a factor of 0.82 to 1.17 over the
corners, and no single nominal level served both ends. Both levels are now
Vgs multipliers of a 2/0.3 device, set by a resistor ratio, which track the
thresholds instead.

1.2 PMOS copy starved at ss_cold
--------------------------------

The PMOS copies of iref were 0.25 um long, and the copy that feeds vglo has
only about 0.15 V of Vsd at 1.62 V. pfet_01v8 at 0.15 um loses half its
current from 1.0 to 0.25 V of Vsd, and at 0.25 um it is very weak, so the
copy fell well short of its diode. The copies are now 80/1, which hold
within about 8% of the diode down to 0.15 V of Vsd.

1.3 iref pin driven above the supply at start-up
------------------------------------------------

During the supply ramp, before vgrf rose, the reference branch had no path
for iref, and the bench's current source drove the pin to 3.2 to 4.3 V. A
4/1 NMOS clamp from the iref node to the sub-tail unit's drain now carries
iref until vgrf is up and holds the pin at 1.06 V or less. Its leakage at
the operating point (0.3% of iref or less) flows in the unit and leaves the
ratio alone.

1.4 Sub-tail gate filter settled last
-------------------------------------

A 20 kohm filter on vtail recovered in 32 to 40 ns and set the start-up
time. It is now 5.3 kohm, an 8 ns time constant like the other bias
networks. Start-up settles in 185 to 253 ns (startup bench).

1.5 LO swing too small at 2.9 GHz at ss_cold
--------------------------------------------

The first-cut inverters (27 and 6 um) gave 0.273 V peak at the quad gates at
2.9 GHz at ss_cold, below the 0.3 V budget. The inverters are now 150 and
33 um, with 1.2 pF of input coupling so that their larger gates keep 0.35 V
or more of the LO, and a 6 kohm feedback resistor so that the input bias
settles within 10 ns.

1.6 LO swing spread over the capacitor corners
----------------------------------------------

With the coupling capacitor alone against the quad gates, the swing fell
below 0.3 V at ss_hot_lowrc and the gate peak reached 1.837 V at ss_cold. A
35 fF MIM shunt from each quad gate to vss makes the divider follow the
coupling capacitor's corner, and the swing now spans 0.307 to 0.393 V over
the corners and LO frequencies.

1.7 IF stage gain and IM3 followed the corner
---------------------------------------------

The first cut's IF pair had no degeneration, so its gain was gm times the
load: 4.25 to 7.59 dB over the corners and crossings. The corners with the
most gain drove it hardest, and IIP3 fell to -3.06 dBm at ss_cold and
-3.15 dBm at ff_cold_highrc (``make linearity STAGE=first_cut``). The pair
is now degenerated in res_high_po, with loads and degeneration made of the
same 120 ohm unit, and runs at 1.5 mA a side. Its gain spreads 4.02 to
5.36 dB, and IIP3 is +0.06 dBm or more at every corner and crossing
(``make linearity STAGE=degenerated_if``).

1.8 Wire resistance too slow to simulate
----------------------------------------

With ``parasitics = "rc"`` the extracted core held about 3,300 wire
resistors, and one 2.4 GHz transient of cg_2g4 took more than 9 CPU
minutes at each corner against about 6 s with capacitance only. The run
was stopped before it gave a figure. The sign-off extracts capacitance only,
and the docs say that wire resistance is left out.

1.9 Phase gates of the quadrature version unequal
-------------------------------------------------

The first trial of the four NOR phase gates, at ss_cold with the LO at
2.9 GHz, gave two phases 65 ps wide and two 85 ps wide, and the Q path's
quad drains sat 0.26 V below the I path's because Q took more of the
current. In two of the gates the input whose fall starts the phase drove
the PMOS next to the supply, whose middle node must first charge. In each
gate that input now drives the PMOS next to the output, and the four phases
came out 80.0 ps wide (23.2%) and equal within 0.02 ps. The trial's
figures and the choice of CMOS phase gates are in section 1.10.

1.10 Phase generator trial and choice
-------------------------------------

The plan left the phase generator to a trial at ss_cold with the LO at
2.9 GHz, the slowest corner at the highest LO frequency: four CMOS phase
gates, or one of two fallbacks (a sine-like quadrature drive, or series
switch pairs). The trial deck (sweeps/iq_trial.sp) prints each phase's
width at the switch gates, the level where adjacent phases hand over, and
the minimum of sp and sn. On the first-cut cells the phases were 80.0 ps
wide (23.2% of the period), adjacent phases handed over 0.118 V above
vglo, sp and sn stayed at 0.641 V or more against the 0.5 V budget, and the
I and Q outputs agreed within 0.1% in amplitude and 0.02 degrees in phase.
The CMOS gates were kept. On the final cells the same bench gives 23.8% and
0.636 V at ss_cold (``make iq-trial``).

1.11 Conducting switch in triode at the top of its phase
--------------------------------------------------------

With 25% phases AC-coupled to vglo, the conducting switch's gate rises
three quarters of the swing above vglo, and at LO 0.9 GHz, where the gate
edges are short against the period, the swing is largest. The first cut's
1080 ohm quad loads held the drains near 0.98 V at ss_hot, and the switch's
Vds less Vdsat fell to -0.13 V at ss_hot and -0.08 V at ss_cold
(sweeps/iq_margins.sp). The loads are now 810 ohm with 0.9 pF from each
drain to vdd, and the switches 64 um, whose gates divide the coupled phase
down. Later 115 fF phase couplings raised the phase top to 2.035 V at
ss_hot and brought the margin back to -0.078 V. With 60 fF couplings the
margin is 0.072 V at ss_hot and 0.137 V at ss_cold, at LO 0.9 GHz.

1.12 Quad drains below budget at LO 0.9 GHz
-------------------------------------------

The 2 f_LO common-mode current of a path rode on a 0.6 V mean drop across
the first cut's 1080 ohm loads and took the quad drains down to 0.923 V at
ss_cold, against 0.95 V. The 810 ohm loads and 0.9 pF to vdd raised the
minimum to 1.096 V, and the IF pair keeps 0.260 V over Vdsat there.

1.13 LO chain over its power share
----------------------------------

With the 64 um switches the phase gates first got 115 fF couplings to keep
the swing, and the LO chain drew 10.1 mW, so the mixer took 23.42 mW at tt
against the 22 mW row. The couplings are now about 60 fF, the phase gates
30 and 6 um and the inverters 92 and 20 um. The LO chain draws 7.58 mW and
the mixer 20.88 mW at tt (iq_power_blocks and iq_power). The gate swing at
ss_cold and 2.9 GHz fell to 0.370 V, and sp and sn to 0.636 V, still above
0.5 V. The lowest gain fell from 8.17 to 7.63 dB (ss_hot_lowrc).

1.14 Phase gate output above the supply at ff_cold
--------------------------------------------------

When the outer input of a NOR gate rises at the end of a phase, it couples
through the outer PMOS's gate overlap into the middle node and the output,
which rise 20 to 45 mV above vdd. The largest voltage across two terminals
of an LO chain device is 2.005 V at ff_cold (LO 0.9 GHz) against the
1.98 V budget of the single mixer's devices. A smaller gate, a larger inner
PMOS, a capacitor on the middle node and a buffer stage were tried, and each
stayed above 1.98 V or cost swing at ss_cold. A buffer stage after the gates
drew 7.8 to 9.3 mW of crowbar current from its slow inputs. The item stays
on signoff/pending.

2. Bench failures
=================

2.1 Every cg band ran at 3.0 GHz
--------------------------------

A ``foreach`` over the band names with ``if $band eq 1g0`` in the control
language took every branch, so all three transients ran at 3.0 GHz and the
1.0 and 2.4 GHz gains read 175 to 180 dB. The deck now has one explicit
block a band, and the post script reads each band's own tone.

2.2 Saved vectors lost at reset
-------------------------------

``save`` commands inside the control section were dropped by ``reset``, so
the second and third transients wrote every node (74 MB a record). The
probes are now ``.save`` lines in the netlist, which survive the reset.

2.3 Frozen-switch noise taken at the IF
---------------------------------------

Run at 100 MHz, the frozen-switch .noise let the RF gate-bias resistors in
through the coupling capacitors, where they read five times the source
noise. At the RF they are shunted by the source. The nf bench now takes the
noise that enters ahead of the quad at 2.4 GHz and the noise after it at
100 MHz.

2.4 wrdata with every vector repeats the scale
----------------------------------------------

``wrdata FILE all`` writes the scale twice, and the record reader refused
the file as one written without ``wr_singlescale``. The reader now drops a
repeated scale column that equals the scale and still refuses one that does
not (tests/cases/every_vector.txt and scale_differs.txt).

2.5 Benches named devices inside the drawn core
-----------------------------------------------

The cg, bias and nf benches read devices inside dl_core by instance name,
which are renumbered once the core is extracted. The cg bench now saves
nets only (tail, sp and sn are labelled in the layout), the bias bench runs
with ``--schematic``, and the stack margins of the extracted core are its
node voltages against the Vdsat of a schematic run at the same corner
(``make margins``). The nf bench splits its noise by a third .noise run
with the quad gates at ground, whose output is the noise after the quad.

2.6 Quad-off noise taken at one frequency only
----------------------------------------------

The first version of that split kept the quad-off noise at the IF alone and
subtracted it from the quad-on noise at the RF as well, where the IF stage's
noise is far smaller, which left a negative share and a math domain error.
Both states are now subtracted point by point, and a share that is not
positive stops the post script.

2.7 Model refuses the top of the TCT trade
------------------------------------------

Over the TCT trade (``make model-tct``), the model bench stops at ss_cold
with 165 uA and at ss_hot with 150 and 165 uA of iref. There the stack
leaves saturation, and the RF pair's or the IF stage's AC gain differs
from its DC sweep by 5 to 13%, which the bench takes as a fit it cannot
trust. The check stays, the three points are recorded as misses, and the
target ends with an error. The default setting is well inside the range
where the fit holds.

2.8 Generated cases counted the byte-code cache
-----------------------------------------------

The clean-clone CI run failed its tests twice. A paragraph added by hand
to the generated README of the test records no longer matched its
generator, and the check that every record under tests/cases/sweep_records
comes from its generator counted the byte-code cache that Python writes
there when the generator is imported without PYTHONDONTWRITEBYTECODE. The
README is generated again, and the check passes over __pycache__.

2.9 Attempt copies picked up unfinished work
--------------------------------------------

The first ``make nf-attempts`` copied the files that git tracks from the
work tree, which then held an unfinished import of the quadrature
measurement, so every post script of the copy stopped with
ModuleNotFoundError. The copy is now made with ``git archive HEAD``. The
target also read the exit status of ``signoff sim``, which is non-zero when
an attempt misses a row (iip3_tt at ss_cold for attempt 1), so it now
checks that the log holds every bench's figures at every corner instead.

2.10 The model fault passed by a fraction of a dB
-------------------------------------------------

termination_narrow gives -5.24 dBm of model IIP3 at ss_cold against the
-5 dBm row, so a small gain in IIP3 at that corner would let it pass unseen.
Slips that move the model's IIP3 were tried in copies of the tree with the
model bench at ss_cold, and none missed the row by 2 dB. The results are
listed in the following table.

==============================================  ===============  ===============
Slip in the copy                                IIP3 (dBm)       Model gain (dB)
==============================================  ===============  ===============
vgrf divider resistor at a tenth of its length  +0.91            9.41
IF degeneration, four units in parallel         -4.50            15.10
Sub-tail reference unit 4 times wide            -2.83            3.85
Sub-tail reference unit 10 times wide           -3.02            1.94
IF loads of seven units for five               -3.99            13.05
IF degeneration, six units in parallel          -2.75            14.16
RF pair 3 times wide                            -4.56            16.16
RF pair 5 times wide                            -5.17            16.84
==============================================  ===============  ===============

The IF stage sets most of the IM3, and each slip that drove it harder also
moved its bias or cost gain ahead of it, so the IIP3 moved by 5.1 dB at
most. With the RF pair 10 times wide, and with six degeneration units at
ss_hot, the model refused its fit because the AC and DC gains differed by
9 and 12%. The fault added instead joins the IF sources in the top cell
(if_sources_joined). The model's block decks wire dl_core and dl_loads
themselves, so the model keeps its gain while the transistors gain about
5 dB, and model_agreement reads -5.00 dB at ss_cold and -4.46 dB at tt in
the copy. termination_narrow is kept as well.

2.11 Handover read between idle phases
--------------------------------------

The trial's first post script took every crossing of two adjacent phases
and reported a handover 0.197 V below vglo at 0.9 GHz, where the idle
phases sit at nearly the same level and cross on small ripples. Each rising
edge is now paired with the nearest falling edge of the phase before it,
and only their crossing counts. A rise within a quarter period of the end
of the record is passed over, because its falling partner may lie beyond
it (the script stopped at tt otherwise).

2.12 Switch source pole read low in triode
------------------------------------------

The switch source pole, estimated from the RF current that reaches the
four switch channels against the pair's channel current at 3 GHz, read
4.5 GHz at ss_hot on the first cut. A switch in triode shows a low source
conductance. With the switches saturated the 64 um switches give 5.7 to
6.6 GHz.

2.13 Runs read mixed cell versions
----------------------------------

While the LO and core cells were sized side by side, one five-corner run
simulated the old LO cells at some corners and the new ones at others. The
netlists that signoff copies into each run folder showed it, and every
final run was repeated on one version. The bench iq_lo_loop, whose deck
copies the top cell's wiring, was also left with the first cut's 15 fF
phase and drain wire loads and now has the top cell's 20 fF.

2.14 Deck parameters overridden by the fixture
---------------------------------------------

The first off-current bench set en_from and en_to to 0 ahead of including
the fixture, whose own defaults of 1 came later and won, so the operating
point had en high and the supply read 7.37 mA. ngspice keeps the last
.param of a name, so a deck that changes the enable parameters now sets
them after the include, and the fixture says so.

2.15 Every vector written beside the scale
------------------------------------------

The stress bench first wrote its record with ``wrdata ... all``, which puts
the scale among the other vectors in name order, and the record reader
refused it as a second scale. ``wrdata ... allv`` writes every node voltage
with the scale once, and the two supply currents are named after it.

2.16 Planted faults stale after the pin en
------------------------------------------

The clean-clone CI run at commit 3f5204b ended in SIGNOFF FAIL for
dome_ladder and dome_ladder_iq, because the patches of the planted faults
if_sources_joined and iq_phases_crossed quote the top cells' lines around
their change, and those lines had gained en and enb. ``patch`` refused
them, and signoff reported each fault as an error, not as caught. The work
tree's own runs had sampled single benches only, never the fault check.
Both patches now quote the new lines, and each patch of tests/faults was
applied to a copy of the committed tree with ``patch -p1`` before the next
CI run.

2.17 Settling tail read as distortion
------------------------------------

The first ``make iip3-power`` read each two-tone run over 50 to 100 ns, as
the iip3 row does, and its IIP3 fell at the lowest tone powers: at ss_cold
-4.46 dBm at -35 dBm a tone against +0.11 dBm at -20 dBm, with an IM3
slope of 2.0 and the lower product (80 MHz) 5 to 7 dB above the upper
(140 MHz). A run with reltol 1e-4 gave the same figures, so the simulator's
tolerance was not the cause. Runs of 200 ns at ss_cold and ss_hot, read
from 100, 125 and 150 ns, gave +0.12, +0.46 and +0.46 dBm at ss_cold and
+1.42, +1.84 and +1.80 dBm at ss_hot: the mixer's settling tail, still
present at 50 ns, leaks into the 80 MHz bin by as much as the weakest IM3
product. The sweep now runs 200 ns and reads 150 to 200 ns, and its IM3
slope is 2.98 to 3.04 at every corner. At -20 dBm the row's window of 50 to
100 ns reads IIP3 0.08 dB lower at tt than the later window (+2.26 against
+2.34 dBm) and 0.22 dB lower at ss_cold, so the row's figure errs low and
its bench is unchanged.

2.18 Start-up kick read as stress
---------------------------------

The first lo_stress_iq bench read the largest device voltage over the
whole run, and found 2.07 to 2.13 V at four corners, each on a switch gate
within the first nanosecond. The run starts from the operating point with
the LO stopped, and the first full-swing phase edges kick the switch gates
through their couplings before the gate bias and vglo settle. With the LO
running in steady state the gates peak at 1.88 V at ss_cold. The bench now
runs 40 ns at each LO frequency and reads from 20 ns, four time constants
of the gate bias, where vglo is still settling down by a few millivolts, so
the figure errs high.

3. Attempts at missed limits
============================

Attempts at the stretch rows are recorded here so that the count is kept.

3.1 IIP3 stretch, attempt 1
---------------------------

The RF stage reaches +4.4 dBm at the quad drains and the IF output +0.0 dBm
(iip3 bench, tt), so the IF stage sets most of the IM3. The IF pair was
resized at tt with its replica scaled to keep 0.8 mA: 66/0.5 gave +0.75 dBm
at the same gain, 20/0.15 gave -0.06 dBm, and 24/0.3 gave +1.67 dBm but
2.5 dB less gain, which the gain at ss_hot_lowrc cannot spare. The IF pair
was left at 40/0.3. These were scratch runs on the first-cut bias and LO
buffer.

3.2 IIP3 stretch, attempt 2
---------------------------

The IF pair was degenerated (section 1.7) and given the current that the
power budget leaves, about 1.5 mA a side, with 28 fingers of the 5/0.3
replica finger in dl_bias. IIP3 at tt is +2.37 dBm on the schematic
(``make linearity STAGE=degenerated_if``) and +2.34 dBm with the core
extracted (``signoff sim`` of iip3 at tt), against +2 dBm, for 12.46 mW
of power at tt (power bench, schematic) against 13 mW. The row is met at
this attempt.

3.3 Noise figure stretch, budget
--------------------------------

The nf bench's record holds each device's share of the noise factor F,
where the source counts 1 and NF = 10 log(F pi^2/8). The shares on the
extracted core at tt and ss_hot_lowrc are listed in the following table.
They were read from scratch runs of the nf bench in copies of the tree,
with device names from a ``--schematic`` run.

=============================  ============  ==============
Contributor                    tt            ss_hot_lowrc
=============================  ============  ==============
RF pair                        16.24         22.50
Quad loads                     2.66          4.58
IF pair                        1.41          3.00
IF gate-bias resistors         1.22          2.86
IF degeneration                0.73          1.24
RF termination                 1.00          1.14
Source                         1.00          1.00
F (NF)                         25.0 (14.9)   37.9 (16.7)
=============================  ============  ==============

The 100 ohm shunt termination halves the source voltage at the pair's
gates, so the pair's channel noise counts about four times against the
source, and the termination's own noise equals the source's. With a
noiseless RF pair, F at ss_hot_lowrc would still be 15.4 (12.8 dB), so the
specification's 12 dB there needs the noise after the quad to fall as well,
which takes more gain ahead of the IF stage and costs IIP3.

3.4 Noise figure stretch, attempts 1 to 3
-----------------------------------------

Each attempt is a patch in sweeps/attempts that ``make nf-attempts``
applies to a copy of the committed tree. The copy's layout is rebuilt, and
nf, cg and iip3 run there on the extracted core at tt, ss_cold and
ss_hot_lowrc. The records are sweeps/results/nf_attempt_1.txt to
nf_attempt_3.txt, and the locked nf_dsb row names them. An attempt is kept
only if no binding figure loses margin. The figures of the records from the
run of 2026-12-23 are listed in the following table against the design's
own from the clean-clone CI run at commit 083b394.

=========================  ==========  =============  =============  =============
Figure                     Design      Attempt 1      Attempt 2      Attempt 3
=========================  ==========  =============  =============  =============
Change                     none        RF pair 60/    IF gate-bias   Quad loads
                                       0.15, nf 20    18 kohm        594 ohm
nf, tt (dB)                14.90       13.45          14.69          14.78
nf, ss_cold (dB)           13.86       12.42          13.71          13.78
nf, ss_hot_lowrc (dB)      16.70       15.10          16.38          16.53
cg, ss_hot_lowrc (dB)      7.96        10.56          8.52           8.62
IIP3, tt (dBm)             +2.34       -0.60          +2.04          +2.08
IIP3, ss_cold (dBm)        not run     -3.02          -0.34          -0.46
=========================  ==========  =============  =============  =============

Attempt 1 doubles the RF pair's width at the same current, in the schematic
and the layout script alike. It lowers the pair's overdrive and costs
2.9 dB of IIP3 at tt, as the TCT equations of the ported-design note
predict, and its IIP3 at ss_cold falls below the -2 dBm that the tt row
holds. Attempt 2 raises the IF gate-bias resistors, which loaded the IF
coupling, so the IF stage is driven harder and the coupling settles more
slowly. Attempt 3 raises the quad loads to the 0.95 V quad-drain bound at
ss_cold. None is kept, because each costs IIP3 at tt. The best figure
reached is 15.10 dB at ss_hot_lowrc (attempt 1), against the 12 dB of the
stretch row. Earlier scratch runs of these changes (attempt 1 with another
finger count) also slowed the start-up, to 305 and 385 ns against 253 ns
for attempts 1 and 2. The records do not hold start-up, power, lo_loop or
lo_ft.

3.5 Device stress with en low, attempts 1 to 3
----------------------------------------------

With en low and the 0 dBm LO running at 0.9 GHz, the LO reaches the
inverter inputs through their couplings, the inverter outputs through the
feedback resistors, and the quad gates through the 60 fF output couplings.
The quad gates rest at vglo, which is pulled to vss, while the quad drains
sit at vdd through the loads, so the gate-to-drain voltage is vdd plus the
LO residual at the gate. At ff_cold vdd is 1.98 V, the limit of the
pd_stress row, so any residual below vss on a net that shares a device
with vdd or enb misses the row. The attempts were run with the pd bench at
ff_cold on the schematic (``signoff sim signoff/dome_ladder.toml pd
--corner ff_cold --schematic``).

============================================  ===========  =======================
Attempt                                       Stress (V)   Device and terminals
============================================  ===========  =======================
1 Header alone, rail left floating            2.0395       quad switch, lbn to qn
2 Rail held at vss (XMHD)                     2.0359       quad switch, lbn to qn
3 1 um shunts from lbp and lbn to vss         1.9967       shunt, enb to lbp
3b 4 um shunts on lbp, lbn, xop and xon       1.9905       shunt, enb to xop
============================================  ===========  =======================

Each shunt lowers the residual on its net but carries it itself, with enb
at vdd on its gate, so the stress moves to the switch that holds the net.
The shunts of attempt 3 also put devices on the LO lines while en is
high, against the rule that no switch sits in a signal path, and were not
kept. Attempt 2 is kept, because it gives the rail a defined state. The
row is met at tt, ss_cold, ss_hot and ss_hot_lowrc, where vdd is at most
1.8 V, and stays unmet at ff_cold on signoff/pending.

3.6 Image rejection sigma of the quadrature version, attempts 1 to 3
-------------------------------------------------------------------

The contribution table (ported-design note, section 9) predicts I/Q
sigmas of 0.062 dB and 0.223 degrees at tt and 0.081 dB and 0.317 degrees
at ss_cold, against 0.046 dB and 0.15 degrees. Three resizes were judged on
patched copies of the schematics with ``make iq-contribution-attempts``.
Larger resistor units in dl_loads_iq (attempt 1) met the gain target at tt
for area alone. The LO inverter and phase-gate NMOS at four times the area
(attempt 2) brought the gain sigma at ss_cold to 0.050 dB for 1.18 mW.
Switches twice as wide (attempt 3) met both targets at tt (0.034 dB,
0.134 degrees) but left the phase at ss_cold at 0.261 degrees and cost
0.9 dB of gain at ss_hot_lowrc and 1.54 mW in all. The phase at ss_cold is
set by the switch thresholds against the slow phase edges, and faster
edges need phase-gate power that the 22 mW row does not leave. No attempt
is adopted yet, and the image-rejection stretch row stays pending.

4. Layout failures
==================

Each failure met while drawing the bias generator, the RF input, the LO
buffer and the loads is listed with its cause and fix. The checks are those
of ``signoff run`` on each cell's own configuration, and Magic's full rules
run by hand while drawing.

4.1 MIM units above the generator's size
----------------------------------------

The 2 pF coupling capacitors of dl_rf_input and dl_loads were single
31.5 um squares in the schematics. The kit's cap_mim_m3_1 generator clamps
w and l to 30 um and drew a 30 um square without a message, which LVS
would have caught as a size mismatch. Each capacitor is now two 22.27 um
units in parallel in the schematic and the layout. The total area moves by
0.03% and the 2.4 GHz gain at tt by +0.004 dB (cg bench, core extracted).

4.2 Resistor widths tied to the generators
------------------------------------------

The kit draws res_high_po only at fixed widths (0p35, 0p69, 1p41, 2p85,
5p73), and Magic extracts each under its own name. Every resistor of the
schematics already used 0.69, 2.85 or 5.73 um. signoff matches the fixed
names against the schematic's res_high_po with its w, and the simulation
models map them onto the same res_high_po, so the schematics keep their
names.

4.3 Stacked bottom plates left open
-----------------------------------

The first dl_rf_input joined the bottom plates of the two stacked units of
each side by an m4 bridge between their plate strips. The bridge stopped at
the boxes of the units, but the strips end 0.06 um inside them, so the upper
units' bottom plates were open and LVS found two extra nets. The bridge now
overlaps each strip by 0.3 um.

4.4 Metal too close to a MIM
----------------------------

m3 drops and via landings of dl_loads, dl_bias and dl_lo_buffer came within
1.2 um of a bottom plate (capm.2b_a in the KLayout deck) and within
1.34 um of a capacitor (capm.11 in Magic's rules). The top-plate drops of
dl_loads now land 1.6 um below their capacitors, the capacitors of dl_bias
start clear of the vtail via stack, the output capacitor of dl_lo_buffer
moved 1 um away from the xop via stack, and its bias resistors keep 1.1 um
from the shunt capacitors.

4.5 Small pads and a far tap
----------------------------

Stacked via2 and via3 pads left 0.16 um2 of m3 against the 0.24 um2 minimum
in dl_rf_input, dl_lo_buffer and dl_bias, so each stack has a 0.6 um m3 pad.
The unused gate pad of each single-finger device in dl_bias was below the
m1 area minimum and is enlarged. The IF-bias replica of dl_bias sat more
than 15 um from a substrate tap (LU.2), so a p+ tap strip beside it goes to
the vss line.

4.6 Quad-gate bias resistors set the buffer's height
----------------------------------------------------

The first dl_lo_buffer drew its 35 kohm quad-gate bias resistors straight,
78 um long, and 40% of the 5144 um2 cell was empty. Each is now two series
segments of l = 36.51 beside the input capacitors. Two segments have one
more pair of heads, and an operating-point run gives 35.44 kohm against
35.45 kohm for one 74.16 um segment at tt (38.60 against 38.60 kohm at
ss_cold). The cell is 2986 um2 and the loop's phase margin is unchanged
(77.89 deg at ss_cold).

4.7 Magic counts the MIM plates twice
-------------------------------------

The kit's Magic technology charges the overlap of m4 over m3 (84 aF/um2)
under a MIM's top plate, although that m4 is the top plate's own net. Every
extracted MIM therefore carries a parasitic of about 4.7% of its value in
parallel (91.4 fF on each 2 pF coupling of dl_loads, 53 fF on each 1.2 pF
input coupling of dl_lo_buffer). The extracted figures include this
excess, which no run separated from the rest of the wiring. With the loads
alone drawn, the gain at 2.4 GHz and tt is 11.31 dB extracted against
11.35 dB on the schematic (loads configuration), every wiring effect
together.

4.8 LO buffer over the power row once drawn
-------------------------------------------

With every cell extracted, power_tt read 13.05 mW against 13 mW (whole
``signoff run signoff/dome_ladder.toml`` in the work tree), 0.57 mW more
than with the core alone. ``power_blocks`` at tt put the whole rise in the
LO buffer (3.53 mW against 2.94 mW on the schematic). Each inverter output
carries 41.6 fF of wiring in the extracted buffer, 27 fF of it to vdd,
mostly the side coupling of the 25 drain and source columns of the PMOS,
about 0.9 fF a pair, where the top cell had estimated 5 fF. Both inverters
are now 10% narrower (PMOS 135 um in 25 fingers, NMOS 29.7 um in 6), which
keeps their ratio. power_tt is 12.70 mW, and the lowest gain at 2.4 GHz
moves from 7.87 to 7.86 dB (ss_hot_lowrc).

4.9 Image rejection stretch lost with the shared cells drawn
------------------------------------------------------------

Once dl_bias and dl_rf_input are simulated from their layouts in the
quadrature configuration, the irr row's worst sample reads 37.31 dB
(ss_cold sample 8, clean-clone CI run at commit cca3dbb) against the 40 dB
of the project's stretch row, which it met at 40.82 dB with every cell a
schematic. The binding 30 dB row holds. The same ten ss_cold samples with
every cell a schematic give 41.67 dB at worst. Both cells feed the I and Q
paths alike, so the likely cause was that the extracted netlists change the
mismatch draws of the quadrature cells.

This was checked with ``make iq-draws``, which prints the threshold offset
(delvto) that each sample gives 18 transistors of the quadrature cells at
ss_cold, with dl_bias and dl_rf_input as schematics and as layouts. Run at
commit 6333741, sample 8 (seed 8) gave every one of them another offset,
for example 21.45 and 18.94 mV for switch SP3, and 20.62 and 17.60 mV for
the I inverter's NMOS. The kit draws one Gaussian for each transistor
instance in netlist order, and the extracted dl_bias holds 65 instances
against 35 in its schematic (dl_rf_input 16 against 14), so every draw
after them moves along the sequence. The 37.31 dB sample is therefore
another draw, not an effect of the drawn cells on I/Q matching. No fix is
made, and the row stays in signoff/pending.

4.10 Header well too close to the inverters' well
------------------------------------------------

The header's n-well, at vdd, was first placed 1.27 um from the inverters'
well, now at vlo, on the assumption of 0.18 um of generated well beyond the
diffusion. A generated pfet carries 0.5 um there, so the wells broke
nwell.2a. The spacing is now taken from the 0.5 um.

4.11 Decaps against the input caps
----------------------------------

The decaps' bottom plates first sat 0.4 um from the label tabs of lop and
lon on the input caps, against the 1.2 um between bottom plates
(capm.2b). The decaps now start 1.7 um above the input caps. The via stack
to their top plates between them was also too close to both plates
(capm.2b_a, capm.11), and its 0.4 um m3 pad was under the minimum area
(m3.6). The gap is 1.5 um each side of the axis and the pad 0.6 um.

4.12 Rail pull-down drawn onto vglo
-----------------------------------

The rail pull-down XMHD joined the schematic while the buffer was being
redrawn, and LVS first reported the missing NMOS. Once drawn, its drain
via stack landed on the vglo line along the bottom of the cell and shorted
vglo to vlo. Its gate stub then missed the generated gate pad, because a
device with one gate contact is placed off the centre of its box (m1.2,
m1.6), and the drain jog touched the corrected stub (enb to vlo). The
stack now sits 0.5 um above the vglo line, the stub starts at the real pad
height, and the jog stops below it.

4.13 Column trim on the mirrored unit
-------------------------------------

The inverter contact columns now keep their m1 over only 60% of their
length, on the end that faces their own m2 track, so that the output and
supply columns barely run side by side. The first script assumed that
mirroring a unit swaps the generator's drain and source columns. It does
not, and the even columns stay the generator's drain, so the trim left the
mirrored unit open and LVS failed. Each output now carries 27.1 fF of
extracted wiring against 38.4 fF before, 15.9 fF of it to vlo and 0.08 fF
to vdd. The trim adds about 17 ohm a finger of column resistance, which the
extraction leaves out; a schematic run with those resistors added moved
the gain at 2.4 GHz (ss_hot_lowrc) from 8.292 to 8.284 dB.

4.14 I to Q coupling in the drawn quadrature core
-------------------------------------------------

The first drawn dl_core_iq gave 46.9 dB of nominal image rejection at tt
(0.039 dB and -0.445 degrees of I/Q error), against 65.5 dB with the core
as a schematic and the 50 dB that the wiring may take. Runs with groups of
extracted capacitors removed from the netlist placed the cause on the IF
nets, not on the phase lines: neighbouring I and Q tracks of the same
polarity coupled by 3.1 to 7.0 fF (ifip to ifqp, isip to isqp, igip to
igqp, qip to qqp). vss shields now run between the I and Q IF tracks and
gate lines, and a source track lies between each switch row's I and Q
drains, which brought the nominal image rejection to 67.5 dB. A middle
dummy and mirrored twins alone had changed nothing (47.0 dB).

4.15 Rules met in the quadrature core
-------------------------------------

The shield via stacks at the ring of dl_core_iq left too little m3 (m3
area in both decks) and take a larger pad each. The middle of the switch
array lay more than 15 um from a tap (LU.2), so a p-tap strip runs across
the cell under the middle shield. The first phase lines ran the whole cell
width at 30 fF each. They now stop at the array and run at minimum width
on a wider pitch, at 22.4 to 22.6 fF, within 0.2 fF of each other.

5. Power-down failures
======================

5.1 LO rail left floating with en low
-------------------------------------

With the header off and nothing else on the rail, the rail settled near
0.49 V at ff_cold with the LO running, held there by the inverters
themselves, which still passed the LO to their outputs (0.26 V peak to
peak at xon). An NMOS of 1 um gated by enb (XMHD) now holds the rail at
vss, which cut the off current at ff_cold from 0.035 to 0.007 uA. It does
not change the stress row (section 3.5).

5.2 Power won back at tt
------------------------

The header and the power savings were tried on the schematic with the
power bench at tt, and each saving with cg at ss_hot_lowrc and iip3 at tt.
The results are listed in the following table.

=============================================  ==========  ===========  ===========
Change                                         Power (mW)  Gain (dB)    IIP3 (dBm)
=============================================  ==========  ===========  ===========
Before power-down                              12.151
Header and decoupling in the LO buffer         12.036      8.39         +2.36
IF replica of 15 units for 14                  12.229
IF replica 10% wider (5.5 um)                  11.804      8.28         +2.30
The same, every cell extracted                 12.232      7.73         +2.26
=============================================  ==========  ===========  ===========

The header's drop lowers the LO swing a little, and with it the LO power.
A longer replica raises vgif, and with it the IF current, so that trial
went the wrong way. A replica 10% wider than an IF pair finger runs the IF
pair at a lower density and saves 0.23 mW for 0.11 dB of the lowest gain
and 0.06 dB of IIP3 at tt, and is kept. The last line comes from the
clean-clone CI run at commit 6809085 (power_tt, cg at ss_hot_lowrc, iip3_tt),
against 12.70 mW, 7.86 dB and +2.32 dBm at commit cca3dbb before
power-down.

5.3 Headers over their drop
---------------------------

Measured at tt with the LO at 0 dBm and 2.3 GHz, the drawn buffer's
200 um header dropped 27.3 mV (every cell extracted) and the quadrature
chain's 450 um header 30.0 mV (schematic), against 25 mV. They are now
260 um (20.8 mV) and 600 um (22.6 mV). The drawn header keeps about 4 mV
for the rail's wire resistance, which the extraction leaves out.

5.4 Header leakage with fast transistors, hot
---------------------------------------------

The power-down benches run at the five sign-off corners, none of them with
fast transistors at 85 C, and the documents gave their worst off current as
if it held over the whole supply and temperature range. With en low the
off current is the subthreshold leakage of the LO rail header, which is
off with enb at vdd while the rail pull-down holds its drain at vss. With
fast transistors at 1.98 V and 85 C that leakage fails the 10 uA limit in
both top cells, and the device voltage with en low of dome_ladder fails
there too. No run of the project's own covers that case. The circuit is
unchanged: the datasheet (section 8), the README and the pending row of
pd_stress now say so. A fix has to cut the header's leakage without
raising its drop with en high; none has been tried.
