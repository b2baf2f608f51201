=====================
dome-ladder datasheet
=====================

1. Description
==============

dome-ladder is a wideband, inductorless, double-balanced downconversion
mixer for SKY130 at 1.8 V. It is the transconductance-tuning (TCT) ladder
mixer of *A Power Efficient Multiband CMOS Ladder Mixer with Enhanced
Linearity for 5G New Radio (NR) receiver system* (Section II), ported from
180 nm and 1.2 V to the kit's 1.8 V devices. An NMOS RF source-coupled pair
sits on a sub-tail transistor whose current is 20 times the current into
pin iref, and that current sets the pair's overdrive and with it the
linearity. An NMOS quad commutates the pair's current into poly loads. It
is driven by a self-biased CMOS LO buffer that is AC-coupled to the quad
gates. An IF pair, degenerated and loaded by like poly resistors, drives
the 1 kohm and 0.5 pF differential IF load. Pin en powers the mixer down:
with en low every bias line is held at vss and a PMOS header takes the LO
buffer's supply away (section 8). The mixer uses nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 alone.

The blocks and the nets between them are shown below.

::

      en  iref
       |   |
      +---------+ vtail vgrf vglo vgif
      | dl_bias |-----------------------------------+
      +---------+                                   |
           | enb (LO rail header)                   |
 rfp o--+-------------+ gp,gn  +--------------------+---------+
 rfn o--| dl_rf_input |------->| dl_core                      |--o ifp
        +-------------+        |  sub-tail, RF pair, quad,    |--o ifn
 lop o--+--------------+lbp,lbn|  IF pair                     |
 lon o--| dl_lo_buffer |------>|                              |
        +--------------+       +------------------------------+
                         qp,qn, igp,ign, ifp,ifn, isp,isn |
                               +-----------------------------+
                               | dl_loads                    |
                               +-----------------------------+

2. Pins
=======

The pins of the top cell dome_ladder are listed in the following table.

=========  =========  ===========================================================
Pin        Direction  Description
=========  =========  ===========================================================
vdd, vss   supply     1.62 to 1.98 V
rfp, rfn   input      RF, terminated in 50 ohm a side to vss, AC-coupled inside
lop, lon   input      LO, AC-coupled inside, no termination
ifp, ifn   output     IF, for 1 kohm in parallel with 0.5 pF, differential
iref       input      Reference current into the pin, 100 uA, sets the sub-tail
en         input      Enable, 1.8 V CMOS, high is on; low powers the mixer down
=========  =========  ===========================================================

3. Operating conditions
=======================

The conditions under which every figure below holds are listed in the
following table.

====================  ==========================================================
Condition             Value
====================  ==========================================================
Supply                1.62 to 1.98 V
Temperature           -40 to 85 C
RF source             50 ohm a side, differential, 1 to 3 GHz
LO source             50 ohm a side, differential, 0 dBm available, 100 MHz below the RF
IF load               1 kohm in parallel with 0.5 pF, differential
iref                  100 uA (sub-tail 2.0 mA)
en                    high (vdd), but in section 8
====================  ==========================================================

The five sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
high resistors and capacitors), ss_hot (1.62 V, 85 C, high), ss_hot_lowrc
(1.62 V, 85 C, low) and ff_cold (1.98 V, -40 C, low). Five crossings of
the same ranges are run outside CI (sweeps/sweeps.toml).

4. Specification
================

Every row of the specification, its limit and its figure at each corner
are listed in the following table, generated from the whole sign-off run
named in its first line. A row that binds at the typical corner alone has
no figure at the other corners. For a row with mismatch samples the worst
sample is given. Source says where the figure comes from: "all cells
extracted" is the whole mixer with every leaf cell simulated from the
netlist extracted from its layout (capacitance only) and the top cell's
estimated loads on the nets between cells, "dl_X extracted" is that cell's
own configuration of kind analog with the other cells as schematics, and
"model" is the behavioural model of section 10. The last five rows are the
project's own rows on the drawn cells, whose limits are those of the
specification or of the locked rows, except S11, for which the
specification sets none. The power-down rows (pd_current to shut_down) are
the project's own, and section 8 gives their figures. iip3_model_ss_cold,
model_agreement_tt and pd_current_tt are one-corner copies of their rows,
at which the planted faults aim.

.. include:: tables/rows.rst

The stretch row nf_dsb is unmet after three recorded attempts (section 6),
and the power-down row pd_stress at ff_cold after three (section 8).

5. Curves
=========

The curves and the sweeps of sections 5 to 7 and 10 are records of make
targets kept in sweeps/results. Power by block (section 7) and IIP3
against tone power (section 5.5) were run with power-down in place and
every cell extracted, and S11 (section 5.4) with every cell extracted
before power-down, which does not touch the RF input. The others were
recorded with only the core extracted and the first LO inverters (150 and
33 um, 10% wider than now), and were not run again after the other cells
were drawn. The rows of section 4 are the figures of the drawn mixer.

5.1 Gain against RF frequency
-----------------------------

The gain from 0.5 to 5 GHz at every corner, with the IF at 100 MHz, comes
from ``make band`` with the core extracted. It falls by 1.34 dB or less
over that span and stays at 7.13 dB or more (ss_hot_lowrc at 5 GHz).

.. image:: plots/band.png
   :width: 480

5.2 TCT trade
-------------

The sub-tail current, 20 times iref, trades gain, linearity and power
(``make tct-sweep``, core extracted). The stack stays saturated at ss_cold
(pair and sub-tail Vds 50 mV or more over Vdsat, schematic operating point)
from 24.7 to 170.9 uA of iref. The points of the trade are listed in the
following table, with the default setting in the fourth column.

=====================  ======  ======  ======  ======  ======  ======  ======
iref (uA)              25      50      75      100     125     150     165
=====================  ======  ======  ======  ======  ======  ======  ======
Gain, tt (dB)          0.40    6.56    9.43    11.02   11.85   11.88   10.86
Gain, ss_cold (dB)     2.23    8.22    11.05   12.56   12.93   10.87   5.59
IIP3, tt (dBm)         -2.16   -0.50   +1.04   +2.34   +2.77   -0.29   -2.55
Power, tt (mW)         5.72    8.01    10.27   12.48   14.66   16.76   17.97
=====================  ======  ======  ======  ======  ======  ======  ======

IIP3 grows with the sub-tail current up to 125 uA, as the pair's overdrive
grows, and then falls, because the switches and the IF pair leave
saturation first (the switch margin at ss_cold is 2 mV at 165 uA). The
default of 100 uA is the largest setting that keeps the power at tt within
the specification's 13 mW, which is crossed near 106 uA.

.. image:: plots/tct_trade.png
   :width: 480

The behavioural model's IIP3 over the same points at every corner
(``make model-tct``) is listed in the following table, in dBm. At three
points at the top of the trade the model bench refuses its fit, because
the RF pair's or the IF stage's AC gain differs from its DC sweep by more
than 5% once the stack leaves saturation. These are marked "refused", and
the target ends with an error.

==============  ======  ======  ======  ======  ======  =======  =======
iref (uA)       25      50      75      100     125     150      165
==============  ======  ======  ======  ======  ======  =======  =======
tt              -1.67   -0.17   +1.44   +2.82   +1.94   -2.05    -2.61
ss_cold         -3.01   -1.84   -0.34   -0.09   -3.42   -4.26    refused
ss_hot          -1.57   +0.06   +1.59   +0.01   -3.22   refused  refused
ss_hot_lowrc    +0.60   +1.87   +3.52   +4.80   +3.57   -0.17    -0.63
ff_cold         -1.78   -0.39   +1.18   +2.71   +4.05   +5.05    +3.40
==============  ======  ======  ======  ======  ======  =======  =======

At tt the model follows the transistors' IIP3 within 0.5 dB up to 100 uA
and reads 0.8 to 1.8 dB apart at 125 and 150 uA, where the switches'
headroom sets the distortion. At the default setting the model's IIP3 is
-0.09 dBm or more at every corner, against the specification's -5 dBm.

5.3 LO drive
------------

The gain at 2.4 GHz, the power and the LO isolation for LO available power
from -6 to +6 dBm (``make lo-drive``, core extracted) are listed in the
following table. The isolation is the worst of the 10 mismatch samples of
the lo_isolation row, against each run's own LO power, with the LO at
0.9 GHz.

=====================  ======  ======  ======  ======  ======  ======  ======
LO power (dBm)         -6      -4      -2      0       +2      +4      +6
=====================  ======  ======  ======  ======  ======  ======  ======
Gain, tt (dB)          10.74   10.86   10.95   11.02   11.06   11.09   11.12
Gain, ss_hot_lowrc     7.52    7.72    7.86    7.96    8.04    8.09    8.13
Power, tt (mW)         13.87   13.36   12.87   12.48   12.23   12.09   12.01
=====================  ======  ======  ======  ======  ======  ======  ======

The isolation is 37.4, 40.3, 43.3, 46.3 and 49.3 dB at tt and 38.5, 41.4,
44.4, 47.3 and 50.3 dB at ss_hot_lowrc for -6, -3, 0, +3 and +6 dBm. The
gain stays within 1 dB of its 0 dBm value over the whole sweep at both
corners. Note that the self-biased LO buffer draws more current with less
drive, so the power at tt exceeds 13 mW below about -2 dBm of LO.

.. image:: plots/lo_drive.png
   :width: 480

The LO input is capacitive and unterminated. Its differential impedance at
tt (``make lo-impedance``, AC with the LO stopped) is listed in the
following table.

============  ====================  ======================
Frequency     Series                Parallel equivalent
============  ====================  ======================
0.9 GHz       757 - j837 ohm        1.68 kohm and 116 fF
2.3 GHz       284 - j587 ohm        1.50 kohm and 95.6 fF
2.9 GHz       205 - j505 ohm        1.45 kohm and 93.3 fF
============  ====================  ======================

The swing at the quad gates rests on the open-circuit voltage of the
specification's 50 ohm LO source. A driver of another impedance moves the
swing, which the LO drive sweep above bounds.

5.4 RF input match
------------------

The differential S11 of the RF port against 100 ohm from 0.5 to 5 GHz
(``make s11``, AC with the LO stopped, every cell extracted) is plotted
below. The worst values are listed in the following table.

==============  ===================  ===================  ===========
Corner          Worst, 0.5 to 5 GHz  Worst, 1 to 3 GHz    At 2.4 GHz
==============  ===================  ===================  ===========
tt              -20.3 dB (5 GHz)     -24.7 dB (3 GHz)     -26.6 dB
ss_cold         -19.0 dB (5 GHz)     -22.2 dB (3 GHz)     -23.3 dB
ss_hot          -18.1 dB (5 GHz)     -20.6 dB (3 GHz)     -21.4 dB
ss_hot_lowrc    -18.9 dB (5 GHz)     -21.1 dB (3 GHz)     -21.8 dB
ff_cold         -18.0 dB (5 GHz)     -19.7 dB (3 GHz)     -20.1 dB
==============  ===================  ===================  ===========

The spread follows the termination's resistor corner (83.1 to 113.6 ohm
at 2.4 GHz). The drawn input network adds capacitance at the port: at
2.4 GHz and tt the reactance goes from -4.7 ohm with only the core
extracted to -9.1 ohm, and the worst S11 from 1 to 3 GHz is 0.9 to 5.7 dB
higher than in that earlier run, most at tt. The top cell holds no pad or ESD capacitance, so these figures
are those of the bare IP.

.. image:: plots/s11.png
   :width: 480

The LO leaks to the RF port 82.2 dB or more below the LO's available power
at every corner (``make lo-leak``, LO at 2.3 GHz, power into the two 50 ohm
RF sources), and 80.5 dB or more over the 10 mismatch samples at tt
(``make lo-leak-mismatch``).

5.5 IIP3 against tone power
---------------------------

IIP3 on the transistors for two tones of -35 to -15 dBm each at 2.40 and
2.42 GHz, LO at 2.30 GHz (``make iip3-power``, every cell extracted,
run on 2026-12-24 on the circuits of commit 6809085 with the 200 ns sweep
deck), is listed in the following
table in dBm. Each run lasts 200 ns and is read from 150 ns, because the
IM3 products at -35 dBm lie about 70 dB under the tones and the mixer's
settling tail before 100 ns leaks into the lower product's bin (failure
notes, section 2.17). The small-signal IIP3 is the figure at -35 dBm.

==============  ======  ======  ======  ======  ======
Tones (dBm)     -35     -30     -25     -20     -15
==============  ======  ======  ======  ======  ======
tt              +2.38   +2.39   +2.38   +2.34   +2.22
ss_cold         +0.46   +0.47   +0.44   +0.33   -0.02
ss_hot          +1.80   +1.82   +1.80   +1.72   +1.45
ss_hot_lowrc    +4.34   +4.36   +4.36   +4.34   +4.28
ff_cold         +2.20   +2.21   +2.19   +2.14   +2.02
==============  ======  ======  ======  ======  ======

The IM3 products rise by 2.98 to 3.04 dB per dB of tone power at every
corner, and the small-signal IIP3 lies within 0.13 dB of the -20 dBm
figure, so the -20 dBm point of the specification sits on no cancellation.
IIP3 falls only from -20 dBm up, as the pair and the IF stage begin to
compress. The row iip3_tt reads +2.26 dBm at tt over 50 to 100 ns, 0.08 dB
under this sweep's -20 dBm figure. An earlier record read over 50 to
100 ns at every power gave -4.46 dBm at ss_cold and -35 dBm, with an IM3
slope of 2.0, from that settling tail alone.

6. Noise figure
===============

ngspice has no periodic noise analysis, so the DSB noise figure is an
estimate. The nf bench holds the quad frozen in each LO state, runs .noise
on that linear circuit, and scales the result to the DSB reference by
pi^2/8. The noise of the switches during commutation is left out, so the
figure is optimistic. With every cell extracted it is 13.9 dB (ss_cold) to
16.7 dB (ss_hot_lowrc), 14.9 dB at tt, against the stretch limit of 12 dB.
The RF pair sets about 60% of the noise factor, because the shunt 100 ohm
termination halves the source voltage at its gates. Three attempts to
lower it are kept as patches that ``make nf-attempts`` applies to a copy
of the tree, and their records (sweeps/results/nf_attempt_1.txt to
nf_attempt_3.txt) are named by the locked row. The best reaches 15.10 dB at
ss_hot_lowrc for 2.9 dB less IIP3 at tt, and none was kept, because each
cost IIP3 at tt (failure notes, section 3.4). The records were made with
only the core extracted. Attempts 2 and 3 now patch the layout script of
dl_loads as well, so that a new ``make nf-attempts`` simulates them on the
drawn loads.

7. Power by block
=================

The supply power of each block (``make power-blocks``, every cell
extracted, LO at 0 dBm and 2.3 GHz, en high), recorded on 2026-12-24 with
commit 3f5204b, is listed in the following table. The RF stage is the
sub-tail's share of the core current, which also flows in the quad loads,
and the IF stage is the rest. The LO buffer's figure includes its header.

==============  ======  =======  ======  ============  =======
Block (mW)      tt      ss_cold  ss_hot  ss_hot_lowrc  ff_cold
==============  ======  =======  ======  ============  =======
Bias and iref   0.56    0.47     0.49    0.49          0.63
LO buffer       2.95    1.90     2.16    2.08          5.68
RF stage        3.62    3.25     3.26    3.26          3.99
IF stage        5.10    4.13     4.33    4.44          6.04
Total           12.23   9.76     10.23   10.27         16.35
==============  ======  =======  ======  ============  =======

The specification bounds the power at tt alone. The LO buffer's
self-biased inverters draw most of the rise at ff_cold. The drawn buffer's
output wiring raised its power by 0.57 mW at tt, and its inverters were
narrowed by 10% to keep the power row (failure notes, section 4.8). With
power-down in place the buffer draws 0.24 mW less at tt, because the
header's 20.8 mV of drop and the redrawn output columns (27.1 fF of
wiring an output, against 38.4 fF) lower its swing and its load, and the
IF stage 0.23 mW less, because the IF-bias replica is 10% wider (failure
notes, section 5.2). The total at tt fell from 12.70 to 12.23 mW.

8. Power-down
=============

Pin en switches the mixer off. dl_bias makes its inverse enb once, with
an inverter of 4 and 2 um. With en low, a PMOS pulls the gate line of the
bias copies to vdd, four NMOS pull vtail, vgrf, vglo and vgif to vss, and
an NMOS of 4 um sinks the reference current, which holds the iref pin at
0.03 V or less. The LO buffer's inverters take their sources and n-wells
from a local rail fed by a PMOS header of 260 um, switched by enb and
decoupled by two MIM squares of 22.2 um (about 1 pF each) to vss. With en
low an NMOS of 1 um holds that rail at vss, where each inverter's feedback
resistor holds its input at its own output, so no DC path is left. The
header is the one switch in a supply path: with en high no switch sits in
a signal path or in the sub-tail's path, and the header drops 20.8 mV at
tt (every cell extracted, LO at 0 dBm and 2.3 GHz).

The power-down benches of both top cells feed iref from a supply of its own
at the vdd value, so the off current is that of the vdd pin alone, and the
reference current is given as a figure of its own. The LO runs at 0 dBm and
0.9 GHz and the RF at -20 dBm throughout. The off current is the mean of a
20 ns transient started from the en-low state. Wake-up is the later of two
times after en rises: the bias lines within 1% of their final values with
the LO stopped, and the IF tone within 1 dB of its last two windows in a
run capped at 400 ns. Shut-down is the time after en falls until the vdd
pin current stays under 1% of its value before, read in LO periods of
1.11 ns, in a run capped at 260 ns. The figures at every corner, from the
whole sign-off run named in section 4, with every cell extracted for
dome_ladder and with dl_bias and dl_rf_input extracted for dome_ladder_iq,
are listed in the following table.

.. include:: tables/power_down.rst

The limits are the project's: 10 uA of off current, 0.3 V at the iref pin,
1.98 V across any two terminals of any device, 1000 ns of wake-up and 200 ns
of shut-down. Every figure is met at every corner but the device voltage at
ff_cold. The off current is the leakage of the LO rail header, so with fast
transistors at 1.98 V and 85 C it fails the 10 uA limit in both top cells,
and the device voltage with en low fails there too. At ff_cold vdd is
1.98 V, and the LO, which still reaches the quad gates through the input
couplings, the feedback resistors and the 60 fF output couplings, swings
each quad gate a little below vss while the quad drains sit at vdd through
the loads. Three recorded attempts (failure notes, section 3.5) brought it
to 1.9905 V at best, each shunt that held a net at vss carrying the
residual itself, and the row stays open. The wake-up time is set by the
bias lines, whose capacitors charge from the reference current; the IF
tone settles 33 to 76 ns before them in the single mixer.

9. Area and layout
==================

Every leaf cell of the mixer is drawn. The area of each cell, sign-off's
figure CELL.area_um2 from the cell's own configuration of kind analog, and
its extracted wiring capacitance are listed in the following table, from
the clean-clone CI run named in section 4. The first-cut estimate, the sum
of MIM plates, resistor bodies and gates without spacing or wiring, is
given beside each.

=============  ==============  ===========  ============  ================
Cell           Size (um)       Area (um2)   Wiring (fF)   Estimate (um2)
=============  ==============  ===========  ============  ================
dl_core        25.9 x 46.7     1210         213           not made
dl_rf_input    69.8 x 59.8     4171         262           2101
dl_bias        142.0 x 48.6    6894         486           2629
dl_lo_buffer   65.2 x 71.6     4669         449           1449
dl_loads       122.2 x 49.7    6075         358           2280
Sum                            23019                      9700 with core
=============  ==============  ===========  ============  ================

The estimate left out resistor heads, capacitor margins, spacing and
wiring, and the drawn cells come to 2.0 to 3.2 times it. The estimates
were made before power-down, whose LO header and its two decoupling
capacitors (2 x 493 um2 of MIM) made dl_lo_buffer 26 um taller; dl_bias
took its enable inverter and five pull-downs in its existing outline. The wires between cells are not drawn, and the top cell holds
estimated loads for them, so the mixer's own area depends on the
floorplan of the level above. The wiring column includes Magic's count of
the overlap under each MIM's top plate, about 4.7% of every MIM
(failure notes, section 4.7).

The layouts are shown below, from the bottom of each: the core (sub-tail,
RF pair, quad, IF pair), the RF input (termination row, coupling units),
the bias generator (resistor lines, devices, capacitors), the LO buffer
(NMOS and PMOS rows, couplings) and the loads (IF array, quad loads,
capacitor row). The ported-design note gives the matching of each.

.. image:: plots/dl_core_layout.png
   :width: 160

.. image:: plots/dl_rf_input_layout.png
   :width: 320

.. image:: plots/dl_bias_layout.png
   :width: 480

.. image:: plots/dl_lo_buffer_layout.png
   :width: 320

.. image:: plots/dl_loads_layout.png
   :width: 480

10. Behavioural model
=====================

10.1 Equations
--------------

The model in model/ follows the signal through the mixer. The RF pins see
the source through the termination, and the pair's gates see the pins
through the coupling network, both as frequency responses from an AC run.
The pair's differential current is an odd polynomial of its differential
gate voltage::

    i_RF = g1 v + g3 v^3 + g5 v^5

The quad multiplies that current by a trapezoid of +1 and -1 that commutes
over the time tau, whose fundamental gives the finite-slope law of *A
Wideband CMOS Down-conversion Mixer for 5G FR2 Applications* (equations 3
and 4)::

    G_sw = 4 / (pi wLO tau) sin(wLO tau / 2)

which is 2/pi as tau goes to 0 and 0 at one LO period. tau is the
commutation window over the differential gate slope at the crossing::

    tau = V_window / (d(v_lbp - v_lbn)/dt at the crossing)

where V_window = 2 / (d share / dv) is the window of the straight line
with the slope of the quad's current steering at its crossing, from a DC
sweep of the quad, and the slope comes from a transient of the LO buffer
driving the quad. The quad current flows into the quad load's impedance,
reaches the IF gates through the coupling network, and the IF stage is an
odd polynomial of its gate voltage with its own roll-off::

    v_IF = a1 u + a3 u^3 + a5 u^5

The small-signal conversion gain is the product of the linear terms::

    CG = |H_in(f_RF)| g1 G_sw |Z_L(f_IF) H_c(f_IF)| a1

The LO feedthrough term commutates the pair's offset current g1 Vos to
f_LO. The offset spread comes from the kit's matching coefficient of the
threshold (3.356 mV um) and the pair's gate area, sigma = A sqrt(2/WL),
and the isolation is given at 3 sigma. No mismatch samples are drawn, and
the plain coefficient leaves out a factor of about 1.4 that the kit's
model library adds at 0.15 um, so the term is about 3 dB optimistic. The
noise term is the frozen-switch .noise estimate of section 6.

IIP3 comes from a behavioural two-tone record at -20 dBm a tone, 2.40 and
2.42 GHz with the LO at 2.30 GHz, read by the same IIP3 measurement as the
transistor bench.

10.2 Fitted parameters
----------------------

At each corner the model bench simulates a DC sweep of the RF pair with
the switches frozen, a DC sweep of the quad, a transient of the LO buffer
driving the quad, a DC sweep of the IF stage, AC runs of the input and IF
networks and a .noise run, fits the model, and runs the whole mixer at
2.4 GHz for the gain it is held against. The fitted parameters and figures
of the run named in the first line are listed in the following table.

.. include:: tables/model.rst

The model agrees with the transistors within 0.22 dB at every corner
(model_agreement), and its IIP3 is -0.05 dBm or more (iip3_model), with
every cell extracted. The sweeps through the model that follow were
recorded with only the core extracted. Through
the model, IIP3 at tt falls from +2.90 dBm with -30 dBm tones to +2.34 dBm
with -10 dBm tones, and across 1 to 3 GHz it moves by 0.6 dB or less at
each corner (``make model-sweeps``). The two-tone sweep at tt and ss_cold
is plotted below.

.. image:: plots/two_tone.png
   :width: 480

11. Quadrature version
======================

dome_ladder_iq shares dl_bias and dl_rf_input with the single mixer and
drives two switching quads, I and Q, from one RF pair with 25% LO phases
made by four NOR gates from two self-biased inverter pairs. Its pins, rows
and figures in CI are those of the README (section 3), with the quadrature
cells as schematics. The four quadrature cells are drawn, and their own
configurations (dome_ladder_core_iq, dome_ladder_loads_iq,
dome_ladder_lo_iq, dome_ladder_lo_phases) hold DRC, LVS, extraction and
one row each. Extracted finger by finger they make every run of the
quadrature configuration four to five times slower than CI's time holds,
so the whole configuration with them extracted runs as ``make
iq-extracted`` (README, section 3).

The image rejection follows the LO's own quadrature error at the pins.
Nominal runs with Q lagging I by 90 degrees plus the error (``make
iq-lo-error``, run on 2026-12-24 at commit d70493c, every quadrature cell a
schematic, no mismatch) are listed in the following table, in dB. The
first line is the nominal image rejection with the quadrature cells as
schematics.

==============  ====  =======  ======  ============  =======
LO error (deg)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold
==============  ====  =======  ======  ============  =======
0               65.7  64.9     62.1    66.2          76.4
1               42.4  42.6     41.4    40.6          42.8
2               36.3  36.3     35.2    34.5          36.8
3               32.8  32.7     31.6    30.9          33.3
==============  ====  =======  ======  ============  =======

The 25% phases turn a quadrature error of the LO into unequal phase widths,
and so mostly into I/Q gain error: at tt, 2 degrees at the pins gave
0.26 dB of gain error and 0.19 degrees of phase error in a schematic run.
About 1 degree at the pins is worth as much as the mismatch sigma of the
cells (ported-design note, section 9).

The layouts of the four quadrature cells are shown below: the core
(sub-tail and RF pair at the bottom, the IF row, the two switch rows with
the phase lines between them), one path's loads (IF array, quad loads,
capacitors), the LO inverters with their header and couplings, and the
phase gates (input tracks, gates, couplings, bias resistors).

.. image:: plots/dl_core_iq_layout.png
   :width: 480

.. image:: plots/dl_loads_iq_layout.png
   :width: 480

.. image:: plots/dl_lo_iq_layout.png
   :width: 480

.. image:: plots/dl_lo_phases_layout.png
   :width: 240

12. Open items
==============

Every item still open is listed in signoff/pending, which CI prints. At
this release they are the noise-figure stretch row, unmet after three
recorded attempts (section 6); the device voltage with en low at ff_cold in
both top cells, unmet after three recorded attempts (section 8); and, of
the quadrature version, the image-rejection stretch row after three
recorded resize attempts, the device voltage with the LO running at
ff_cold (lo_stress_iq), the LO chain's wiring budget, and the quadrature
configuration with its drawn cells extracted, which runs outside CI.
signoff/pending also notes that signoff does not read the noise-figure
row's records, which a test of the project reads instead. The quadrature
version itself is described in the README.
