==========================
dome-ladder ported design
==========================

1. Design
=========

The TCT ladder mixer of *A Power Efficient Multiband CMOS Ladder Mixer with
Enhanced Linearity for 5G New Radio (NR) receiver system* (Section II,
Fig. 2 and Table 1) is a double-balanced mixer whose RF source-coupled pair
sits on a sub-tail transistor. The sub-tail current, not the pair's size
alone, sets the pair's overdrive and with it the linearity. That reference
runs at 1.2 V in 180 nm. This note records what changed in the port to the
SKY130 1.8 V devices and why. Each figure names the run that made it:
``make bias-corners`` and ``make linearity`` on the schematic netlists,
``make margins``, ``make crossings-extracted`` and ``make band`` with the
core extracted from its layout, all kept in sweeps/results. Section 4 was
written for the first cut and still quotes its figures where it says so.

2. Supply
=========

The mixer runs from the kit's 1.8 V core supply, 1.62 to 1.98 V. The
reference's 1.2 V cannot hold this stack on SKY130, because nfet_01v8 needs
about 0.8 to 1.0 V of Vgs at the pair's and switches' current densities
(0.65 to 0.9 V of threshold with body effect, highest at ss and -40 C), and
pfet_01v8 has a threshold of 0.73 V (tt) to 0.94 V (ss, -40 C). The stack
holds four devices and a load between the rails: sub-tail, RF pair, switch
and quad load, with the quad gates biased about 1.4 V above vss.

3. Channel lengths
==================

The devices of the mixer core and their lengths are listed in the following
table.

=============  ===========  ======================================================
Device         W/L (um)     Reason for the length
=============  ===========  ======================================================
Sub-tail       200/0.3      20 fingers of the 10/0.3 unit in dl_bias. L = 0.3 gives
                            matching to the unit and output resistance at 0.25 V Vds.
RF pair        30/0.15      Shortest length for gm and the quad-source pole. W times
                            L of 4.5 um2 bounds the offset that leaks as f_LO.
Switches       32/0.15      Shortest length for speed and the least gate
                            capacitance for the LO buffer to drive.
IF pair        140/0.3      28 fingers of the 5/0.3 replica in dl_bias. L = 0.3 keeps
                            ro well above the 600 ohm load and matches the replica.
LO inverters   150 and      Shortest length for edges at 2.9 GHz at the slow
               33/0.15      corners. pfet_01v8 is kept at 0.15 because it grows
                            much weaker at 0.25 and longer.
Bias PMOS      80/1         L = 1 keeps a copy within 8% of its diode down to
                            0.15 V of Vsd, which the vglo feed has at ss_cold.
=============  ===========  ======================================================

4. TCT bias equations
=====================

4.1 Linearity sets the overdrive
--------------------------------

The reference derives the pair's third-order intermodulation for a small
input of peak amplitude A (Section II, equations 30 to 34). With the pair
balanced, so that each side carries half the sub-tail current I_T, it
reduces to::

    IM3 = (3/32) (A / Vov1)^2

where Vov1 is the pair's overdrive. IM3 reaches 1 at the input intercept::

    A_IP3 = sqrt(32/3) Vov1 = 3.27 Vov1

A_IP3 is the peak differential voltage at rfp and rfn. The input is matched
to the 100 ohm source, so the available power at the intercept is
A_IP3^2 / (2 x 100 ohm). The specification's IIP3 of -2 dBm, with margin for
the IF stage, asks for about +3 dBm from the RF stage, so A_IP3 of 0.63 V
and Vov1 of 0.19 V or more.

On these short devices Vov1 is taken as 2 I_D1 / gm1, which includes
velocity saturation. The bias bench gives gm1 = 8.09 mS and Vov1 = 0.248 V
at tt, so A_IP3 = 0.81 V and an RF-stage IIP3 of +5.2 dBm. On the first
cut's schematic the iip3 bench read +4.4 dBm at the quad drains and
+0.0 dBm at the IF output (tt). With the degenerated IF stage and the core
extracted it reads +4.2 and +2.3 dBm.

4.2 Overdrive and size set the sub-tail current
-----------------------------------------------

The sub-tail current follows from the overdrive and the pair's size::

    I_T = 2 I_D1 = gm1 Vov1

The pair's W times L must be 4 um2 or more for its offset, and L is the
shortest (0.15 um) for the quad-source pole, so W is 27 um or more. At
Vov1 of about 0.24 V a 30/0.15 device carries about 1 mA, so
I_T = 2 mA = 20 iref. The first-stage gain then depends on the load drop,
not on I_T::

    A1 = (2/pi) gm1 R_L = (4/pi) (I_T R_L / 2) / Vov1

4.3 Node voltages bound the current
-----------------------------------

I_T is bounded from above by the node voltages that it sets, at the slow
corners and the low supply. With the LO stopped, and at every LO crossing,
each switch carries I_T/4:

=========================  ===================================================
Node                       Bound
=========================  ===================================================
Sub-tail drain             vgrf - Vgs1 >= Vdsat,T + 50 mV
Quad sources               vglo - Vgs,sw(I_T/4) >= vgrf - Vgs1 + Vdsat,1 + 50 mV
Quad drains                vdd - I_T R_L / 2 >= 0.95 V, and >= vglo - Vth,sw
IF drains                  vdd - I_IF R_IF >= 0.75 V
=========================  ===================================================

A larger I_T at a fixed pair raises Vgs1 and Vgs,sw, which pushes vgrf and
vglo up, and it deepens the drop across the quad loads. With 540 ohm loads,
1 mA a side drops 0.6 V at ss_cold with high resistors, which leaves the
quad drains at 1.02 V from 1.62 V. The bias generator makes vgrf and vglo as
Vgs multipliers (1.43 and 1.66 times the Vgs of a 2/0.3 device), so they
track the thresholds over the corners, where a replica on a poly resistor
would move with the resistor corner by a third. ``make bias-corners`` gives
a sub-tail Vds of 0.24 to 0.28 V and quad sources of 0.51 to 0.59 V with
the LO stopped, and a sub-tail current of 19.83 to 20.22 times iref.

4.4 Equations against the measured trade
----------------------------------------

``make tct-sweep`` moves iref and with it I_T, and the bias bench gives the
pair's Vov1 = 2 I_D1 / gm1 at each point (tt, schematic). The RF-stage IIP3
that section 4.1 predicts from Vov1, against the iip3 bench's IIP3 at the
quad drains (tt, core extracted), is listed in the following table.

==========  ==========  ================  ================  ==============
iref (uA)   Vov1 (V)    Predicted (dBm)   At the quad       At the IF
                                          drains (dBm)      output (dBm)
==========  ==========  ================  ================  ==============
25          0.139       +0.12             -1.61             -2.16
50          0.176       +2.17             +0.46             -0.50
75          0.212       +3.79             +2.42             +1.04
100         0.248       +5.14             +4.22             +2.34
125         0.284       +6.33             +5.61             +2.77
150         0.321       +7.39             +4.31             -0.29
165         0.343       +7.98             +3.34             -2.55
==========  ==========  ================  ================  ==============

Up to 125 uA the equation follows the measured slope and reads 0.7 to
1.7 dB high. Above it, the switches and the IF pair run out of headroom at
the larger load drops, and the measured IIP3 falls while the equation goes
on rising. The node-voltage bounds of section 4.3 therefore set the top of
the trade, as the TCT technique expects, and the default of 100 uA sits
below that edge with the power at tt within 13 mW.

5. Band at the slow corners
===========================

``make band`` sweeps the RF from 0.5 to 5 GHz with the IF at 100 MHz, on
the extracted core (sweeps/results/band_*.txt). The gain at the ends of
that span is listed in the following table.

==============  ==============  ==============  ==============
Corner          Gain at 0.5     Gain at 5.0     Fall
==============  ==============  ==============  ==============
tt              11.29 dB        10.40 dB        0.89 dB
ss_cold         12.87 dB        11.72 dB        1.15 dB
ss_hot          10.29 dB        8.95 dB         1.34 dB
ss_hot_lowrc    8.34 dB         7.13 dB         1.21 dB
ff_cold         11.96 dB        11.46 dB        0.50 dB
==============  ==============  ==============  ==============

The slow and hot corners fall most and the fast and cold corner least. At
ss_hot_lowrc the extracted core still gives 7.13 dB at 5 GHz, 1.1 dB over
the specification's 6 dB, so the band reaches 5 GHz at every corner. The
first cut on the schematic fell by 1.07 dB over the same span at ss_hot.

6. IF stage
===========

In the first cut the IF stage was a common-source pair on 900 ohm loads.
Its gain followed gm times the load, 4.25 to 7.59 dB over the corners and
crossings, and the corners with the most gain drove it hardest: IIP3 fell
to -3.06 dBm at ss_cold and -3.15 dBm at ff_cold_highrc
(sweeps/results/linearity_first_cut.txt).

The pair is now degenerated in res_high_po. Its loads are five 120 ohm
units in series (600 ohm) and its degeneration two such units in parallel
(60 ohm), all in dl_loads, so that the stage's voltage gain::

    A_IF = R_IF || (R_load/2) / (Rs + 1/(gm + gmb))

tends to a ratio of like resistors as (gm + gmb) Rs grows, and its IM3
falls by about (1 + (gm + gmb) Rs)^2. With about 1.5 mA a side, the
(gm + gmb) Rs is about 1.3 at tt. The pair is 28 fingers of the 5/0.3
finger that dl_bias biases at 50 uA over 14 units in series, 28 times the
degeneration, so each IF device carries 28 times that finger's current at
every resistor corner. dl_core gains the ports isp and isn, the
degenerated sources, and keeps no resistor.

The cell ports, with isp and isn added, are listed in the following table.

==========  ===============================================================
Cell        Ports, in order
==========  ===============================================================
dl_core     gp gn vtail lbp lbn qp qn igp ign ifp ifn isp isn vss
dl_loads    qp qn igp ign vgif ifp ifn isp isn vdd vss
==========  ===============================================================

``make linearity`` on the schematic gives an IF stage gain (cg less the
gain at the quad drains) of 4.02 to 5.36 dB over the corners and crossings,
and IIP3 from +0.06 dBm (ss_cold) to +4.36 dBm (ss_hot_lowrc), +2.37 dBm at
tt (sweeps/results/linearity_degenerated_if.txt). At the corners with the
least IIP3 the RF stage now sets most of it: 2.83 dBm at the quad drains at
ss_cold and 2.38 dBm at ff_cold_highrc. The extra 1.3 mA costs power:
12.46 mW at tt (power bench, schematic), against 13 mW.

7. Layout of the core
=====================

7.1 Floorplan
-------------

layout/dl_core.tcl places the kit's nfet_01v8 generator and draws the
wiring explicitly; ``make layout`` writes build/layout/dl_core.gds. From the
bottom, the rows are the sub-tail, the RF pair, the quad (two rows) and the
IF pair (two rows), inside a substrate ring. The drawn core is 25.9 um by
46.7 um, 1210 um2 (``signoff run signoff/dome_ladder_core.toml``,
dl_core.area_um2).

.. image:: plots/dl_core_layout.png
   :width: 240

The matching choice of each row, and what it serves, are listed in the
following table.

============  ======================================  ======================================
Row           Placement                               What it serves
============  ======================================  ======================================
Sub-tail      Two halves of 10 fingers, mirrored      Equal source and drain wiring for the
              about the pair's axis, dummies at the   two pair halves, so the tail node is
              ends                                    symmetric and the ratio to the unit holds
RF pair       A B A B, mirrored about the axis,       Offset and gradients, which leak as f_LO
              dummies at the ends; the tail track     at the IF; sp and sn couple alike to the
              runs between the sp and sn tracks       tail
Quad          Two-by-two common centroid: gates       Each LO phase has its centroid at the
              cross on the diagonals, sp feeds the    middle, so a gradient in threshold does
              left column and sn the right; dummies   not unbalance the commutation (LO
              at the row ends                         feedthrough and second order)
sp, sn        Mirror-image m3 risers of equal length  Equal capacitance at the two quad source
              over the quad dummies, each crossing    nodes, which sets the pole and the
              the other's track once                  balance of the RF current
IF pair       A B A B over B A B A in two rows,       Offset and gradients of the IF pair,
              dummies at the ends                     which set the IF output's DC balance
LO lines      m4, between the two quad rows, over     The LO stays off the IF pair's nets. In
              none of the IF pair's m2; in plan each  plan each LO line is 2.1 um from one
              line lies between both quad drain       quad drain track and 2.9 um from the
              tracks                                  other, a small unbalance that the lo_ft
                                                      row measures on the extracted core
============  ======================================  ======================================

Every port and the inner nets tail, sp and sn are labelled on metal with
the schematic's names, so that the benches probe them on the extracted
core. ``signoff run signoff/dome_ladder_core.toml`` passes DRC (KLayout and
Magic), LVS (9 devices after parallel fingers merge, and 14 ports) and
extraction (213 fF of wiring capacitance). Extraction is capacitance only:
with ``parasitics = "rc"`` one 2.4 GHz transient of the core took more than
9 CPU minutes at each corner against about 6 s, and the run was stopped, so
wire resistance is left out of every figure here.

7.2 Gain, schematic against extracted
-------------------------------------

The conversion gain at 1.0, 2.4 and 3.0 GHz on the schematic (no wire loads
in the core; ``make linearity STAGE=degenerated_if``) and on the extracted
core (``make margins``) are listed in the following table, in dB.

================  ============  ============  ============  ============  ============  ============
Corner            1.0 schem.    1.0 extr.     2.4 schem.    2.4 extr.     3.0 schem.    3.0 extr.
================  ============  ============  ============  ============  ============  ============
tt                11.48         11.24         11.35         11.02         11.27         10.89
ss_cold           13.09         12.82         12.93         12.56         12.84         12.40
ss_hot            10.50         10.20         10.29         9.88          10.17         9.70
ss_hot_lowrc      8.63          8.26          8.43          7.96          8.32          7.80
ff_cold           12.17         11.95         12.14         11.85         12.11         11.78
ss_cold_lowrc     11.12         10.81         10.98         10.58         10.89         10.44
ff_hot_lv_highrc  11.17         10.93         11.00         10.66         10.90         10.51
ff_hot_lv_lowrc   9.37          9.10          9.22          8.87          9.14          8.74
ff_cold_highrc    14.07         13.85         14.02         13.72         13.98         13.63
tt_hot_hv         10.86         10.61         10.74         10.40         10.67         10.27
================  ============  ============  ============  ============  ============  ============

Extraction costs 0.29 to 0.47 dB at 2.4 GHz, most at ss_hot_lowrc, and
leaves the flatness within +0.33 and -0.18 dB. The lowest gain, 7.96 dB at
ss_hot_lowrc, keeps 1.96 dB over the specification's 6 dB.

7.3 Stack margins on the extracted core
---------------------------------------

Over the LO period, with the LO at 0.9, 2.3 and 2.9 GHz, the pair keeps
0.068 V or more of Vds over Vdsat (ss_cold) and the sub-tail 0.079 V or
more (ss_hot_lowrc), at the five corners and the five crossings
(sweeps/results/margins_extracted.txt). The extracted devices are
renumbered, so each Vdsat comes from a schematic run at the same corner and
time, and each Vds from the extracted core's nets.

7.4 Mismatch
------------

``make mismatch`` runs 10 fixed-seed mismatch samples. At ss_hot_lowrc the
extracted core gives 7.66 to 8.08 dB at 2.4 GHz (sigma 0.13 dB), flat
within +0.30 and -0.16 dB; the schematic samples of sweeps/margins.sp keep
the sub-tail 0.061 V and the pair 0.075 V or more over Vdsat. At tt the
sub-tail current is 18.94 to 20.76 times iref (sigma 0.61, about 3%) on the
schematic (sweeps/results/mismatch_*.txt).

8. Layout of the other cells
============================

8.1 Floorplans
--------------

The bias generator, the RF input, the LO buffer and the loads are drawn
like the core, each by a short Magic script in layout/ over the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 generators, with the
drawing helpers shared in layout/draw.tcl. ``make layout`` writes every
cell to build/layout. Each cell has a substrate ring, every port labelled on
metal in the schematic's order, and the inner nets that benches read
labelled as well (pgate and nx of dl_bias, inp and inn of dl_lo_buffer).
The matching of each cell, and what it serves, are listed in the following
table.

============  ======================================  ======================================
Cell          Placement                               What it serves
============  ======================================  ======================================
dl_rf_input   Termination legs in one row, D P N N    Both 50 ohm sides see the same
              P P N N P D, so the row is its own      resistor gradient and wiring, which
              mirror image; two coupling units a      sets the balance of the RF drive; the
              side in mirror-image columns with       pin-side strips face their risers alike
              their bottom-plate strips by the axis
dl_bias       PMOS copies in one row of two units     Equal copies of iref into vgrf, vglo
              each, A B C D D C B A, the diode in     and vgif, and the sub-tail ratio, which
              the middle, dummies at the ends; the    a gradient would skew; the 14
              reference unit beside its cascodes      degeneration units of the IF-bias
              and the start-up clamp; the IF-bias     replica are like units of the IF
              units as one array of like units        stage's own
dl_lo_buffer  Two inverters in shared PMOS and NMOS   Equal drive and bias of the two LO
              rows, mirror images about the axis,     phases, so that the duty cycle at the
              as are every coupling capacitor and     quad gates stays balanced
              resistor; dummies at the row ends
dl_loads      The 14 IF load and degeneration units   The IF stage gain stays a ratio of
              of both sides in one array, p n n p,    like resistors in one array; the quad
              dummies at the ends; the quad loads     loads and the coupling see equal
              side by side between dummies; the       neighbours and wiring
              coupling units mirrored about the
              drain filter on the axis
============  ======================================  ======================================

Two changes to the schematics came with the layout. The 2 pF couplings of
dl_rf_input and dl_loads are two 22.27 um units each, because the kit's MIM
generator stops at 30 um, and the quad-gate bias resistors of dl_lo_buffer
are two series segments each (failure notes, section 4). The inverters of
dl_lo_buffer are 10% narrower than in the first cut, because the drawn
buffer's output wiring took the power row over its limit (failure notes,
section 4.8).

Power-down (datasheet, section 8) changed two drawn cells. dl_bias took its
enable inverter and the five pull-downs inside its outline, each pull-down
beside the line it holds, and its IF-bias replica is 10% wider. dl_lo_buffer
took the header in two halves of 20 fingers, mirrored about the axis
beside the NMOS row, and grew 26 um taller for its two decoupling
capacitors, mirrored above the input couplings, so that both inverters see
the same rail. The inverter contact
columns were trimmed so that the output and supply columns barely run side
by side, which took each output's wiring from 38.4 to 27.1 fF (failure
notes, section 4.13).

The layouts are shown below, from ``$PYTHON_EXE doc/plots/layout_plot.py``.

.. image:: plots/dl_rf_input_layout.png
   :width: 320

.. image:: plots/dl_bias_layout.png
   :width: 480

.. image:: plots/dl_lo_buffer_layout.png
   :width: 320

.. image:: plots/dl_loads_layout.png
   :width: 480

8.2 Cell rows
-------------

Each drawn cell has its own configuration of kind analog (signoff/
dome_ladder_rf_input.toml, _bias, _lo_buffer and _loads) with DRC, LVS and
extraction of that cell and one row on it, simulated with that cell
extracted and the others as schematics. The rows and their limits are
listed in the following table. The figures at each corner are in the
datasheet's specification table.

==============  ========================================  ===============
Configuration   Row                                       Limit
==============  ========================================  ===============
rf_input        Worst differential S11, 1 to 3 GHz        -10 dB or less
bias            Settling of the bias outputs after a      1000 ns or less
                100 ns supply ramp
lo_buffer       Phase margin of the LO inverter loops     45 deg or more
loads           Conversion gain at 2.4 GHz                6 dB or more
==============  ========================================  ===============

The specification asks for S11 to be reported and sets no limit, so the
rf_input row holds the usual -10 dB of a wideband port. The other limits
are those of the locked start-up, loop and gain rows. The rf_input
configuration also holds the planted layout fault termination_cold_ends_open,
the m1 straps of the termination's cold ends left out of the script, which
its row catches.

8.3 Whole mixer with every cell extracted
-----------------------------------------

Every row of signoff/dome_ladder.toml now simulates the netlists extracted
from all five layouts, capacitance only. The top cell keeps its estimated
loads on the nets between cells, whose wires are not drawn. The locked rows
at each corner, with only the core extracted and with every cell extracted,
are listed in the following table as "core only / all cells", generated
from the two whole sign-off runs named in its first line.

.. include:: tables/extracted.rst

With every cell extracted, the gain at 2.4 GHz is 0.03 to 0.15 dB lower,
most at ss_cold and ss_hot, and the flatness stays within +0.36 and
-0.21 dB. LO isolation is 4.4 dB higher at every corner, which this run
does not split between the narrower inverters and the drawn cells. Power at
tt is 0.22 mW higher, after the inverters were narrowed by 10% to keep it
under 13 mW. The loop's phase margin is 0.1 to 3.6 deg lower, the start-up
5 to 8 ns slower, and the model follows the transistors within 0.22 dB.
Every binding row is met, with 1.86 dB of gain margin at ss_hot_lowrc and
0.30 mW of power margin at tt. The table and this paragraph describe the
mixer before power-down. In the clean-clone CI run at commit 6809085, with
power-down in place, the margins are 1.73 dB of gain at ss_hot_lowrc and
0.77 mW of power at tt; the datasheet's specification table gives every
figure of that run.

9. Image rejection of the quadrature version
============================================

9.1 Budget
----------

With an I/Q gain error e (as a ratio less one) and a phase error p (in
radians), the image lies about (e^2 + p^2)/4 below the wanted tone, so
40 dB of image rejection needs sqrt(e^2 + p^2) of 0.02 or less. The design
target is a sigma, not the worst of ten samples: 0.046 dB of gain error and
0.15 degrees of phase error or less at tt and ss_cold, which puts one sample
in about fifty under 40 dB.

9.2 Contribution table
----------------------

``make iq-contributions`` (sweeps/iq_contributions.py) offsets one device
of each matched group by one sigma of its own mismatch in a copy of the
tree: a DC source in series with the gate for a threshold, a step of length
for a resistor and of both sides for a MIM. The sigmas follow the kit's
matching constants as its model library applies them: 3.356 mV um over the
square root of the gate area for nfet_01v8 (with the subcircuit's shape
factors), 5.856 mV um for pfet_01v8, 0.47% um for the MIM's area, and for
res_high_po 2.06% um for the body and 6.3% um^0.5 for its head. The nominal
image-rejection bench (RF 3.0 GHz, LO 2.9 GHz, no samples, every cell a
schematic) gives the I/Q gain and phase error, less those of a copy with no
offset. A 0 V source on one switch gate moves neither by more than
0.0001 dB and 0.0001 degrees. A group's sigma is the error of its one
device times the square root of the number of its devices, and the
root-sum-square over the groups predicts the sigmas of the samples. The
table from the record of 2026-12-24 (sweeps/results/iq_contributions.txt),
made on the schematics of commit dbef773, before the IF couplings of
dl_loads_iq were split into two units each, is listed below, in dB and
degrees of group sigma.

================================  ========  ===  ===============  ===============
Group                             One sig.  n    tt (dB, deg)     ss_cold
================================  ========  ===  ===============  ===============
LO inverter PMOS                  1.58 mV   4    0.016, 0.019     0.029, 0.056
LO inverter NMOS                  2.73 mV   4    0.021, 0.014     0.045, 0.049
LO feedback resistors             0.78 %    4    0.002, 0.002     0.003, 0.006
Phase gate outer PMOS             2.76 mV   4    0.006, 0.008     0.009, 0.020
Phase gate inner PMOS             2.76 mV   4    0.008, 0.007     0.015, 0.008
Phase gate NMOS, first input      5.36 mV   4    0.001, 0.001     0.000, 0.003
Phase gate NMOS, second input     5.36 mV   4    0.022, 0.035     0.029, 0.071
Switches                          1.50 mV   8    0.005, 0.158     0.025, 0.246
IF pairs                          0.65 mV   4    0.006, 0.002     0.006, 0.002
Quad loads, series unit           0.92 %    4    0.035, 0.126     0.028, 0.147
Quad loads, parallel units        0.92 %    8    0.012, 0.045     0.010, 0.052
IF bias resistors                 0.92 %    4    0.009, 0.065     0.008, 0.060
IF load units                     1.34 %    24   0.016, 0.026     0.014, 0.025
IF degeneration, three units      1.34 %    12   0.024, 0.004     0.024, 0.004
IF degeneration, four units       1.34 %    16   0.015, 0.003     0.016, 0.002
Predicted sigma                                  0.062, 0.223     0.081, 0.317
================================  ========  ===  ===============  ===============

The LO input couplings, the phase couplings and bias resistors, the quad
drain capacitors and the IF couplings each give 0.001 dB and 0.005 degrees
or less and are left out of the table. The RF pair and the sub-tail feed
both paths alike and give no I/Q error.

Gain error comes mostly from the LO chain. The phase gates' outputs are
slew-limited half-sines that do not reach the rail at ss_cold, so the
amplitude of each phase, and with it the switch drive and the path's gain,
follows the strength of its gate and of the inverter that drives it. Phase
error comes from the switches, whose threshold moves the instant at which
the slow phase edge turns them on, and from the quad loads, whose
resistance sets the IF pole with the 0.9 pF drain filter and so the phase
at 100 MHz. At tt both sigmas are above target, the phase by half again.

Fifty mismatch samples at each corner (``make iq-irr-50``, record of
2026-12-24 at commit 17f74e7 with dl_bias, dl_rf_input and dl_loads_iq
extracted) give sigmas of 0.077 dB and 0.20 degrees at tt and 0.096 dB and
0.25 degrees at ss_cold. The gain sigma is about 25% above the prediction
and the phase sigma 10 to 20% under it. Three samples at tt and four at
ss_cold lie under 40 dB, the worst at 37.77 and 35.01 dB.

9.3 Resize attempts
-------------------

Three resizes were judged with the same table on patched copies (``make
iq-contribution-attempts``, sweeps/attempts/irr_attempt_1.patch to
irr_attempt_3.patch), each with the quadrature power at tt and the lower
path's gain at 2.4 GHz and ss_hot_lowrc. The results are listed in the
following table.

=========================================  ===============  ===============  ==========  ==========
Attempt                                    tt (dB, deg)     ss_cold          Power (mW)  Gain (dB)
=========================================  ===============  ===============  ==========  ==========
None                                       0.062, 0.223     0.081, 0.317     20.25       7.44
1 Resistor units of dl_loads_iq, larger    0.042, 0.177     0.070, 0.280     20.25       7.45
2 And LO inverter and phase NMOS 4x area   0.034, 0.180     0.050, 0.271     21.43       7.41
3 And switches twice as wide               0.034, 0.134     0.053, 0.261     21.79       6.54
=========================================  ===============  ===============  ==========  ==========

Attempt 1 costs area only and meets the gain target at tt. Attempt 2 halves
the LO chain's gain terms for 1.18 mW, but the phase at ss_cold stays near
0.27 degrees, set by the switches. Twice the switch width in attempt 3
lowers their threshold sigma by the square root of 2, but the heavier gate
slows the phase edges at ss_cold by about as much, so the switches' phase
term falls only from 0.249 to 0.231 degrees there, while the gain at
ss_hot_lowrc falls by 0.9 dB. The phase target at ss_cold would need faster
phase edges at the switch gates, that is stronger phase gates, whose power
the 22 mW row does not leave (R25). None of the attempts is adopted in the
schematics yet. Attempt 1 is the first to take, with the drawn loads'
next revision, because it costs neither power nor gain.
