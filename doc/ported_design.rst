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
SKY130 1.8 V devices and why. Figures quoted here come from the whole
``signoff run`` of 2026-12-23 on the schematic netlists, from
``make bias-corners`` or from ``make band`` (sweeps/results), as stated.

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
IF pair        40/0.3       L = 0.3 keeps ro well above the 900 ohm load.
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
at tt, so A_IP3 = 0.81 V and an RF-stage IIP3 of +5.2 dBm. The iip3 bench
reads +4.4 dBm at the quad drains and +0.0 dBm at the IF output (tt).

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

5. Band at the slow corners
===========================

The gain at 2.4 GHz and its flatness from 1.0 to 3.0 GHz, from the cg bench
on the schematic, are listed in the following table.

==============  ==============  ===================  ===================
Corner          Gain at 2.4     1.0 GHz less 2.4     3.0 GHz less 2.4
==============  ==============  ===================  ===================
tt              12.48 dB        +0.18 dB             -0.09 dB
ss_cold         14.72 dB        +0.22 dB             -0.11 dB
ss_hot          11.27 dB        +0.26 dB             -0.13 dB
ss_hot_lowrc    8.58 dB         +0.24 dB             -0.12 dB
ff_cold         13.52 dB        +0.09 dB             -0.05 dB
==============  ==============  ===================  ===================

``make band`` sweeps the RF from 0.5 to 5 GHz with the IF at 100 MHz. The
gain falls by 1.07 dB over that span at ss_hot and by 0.95 dB at
ss_hot_lowrc, so the schematic reaches 5 GHz at every corner with more than
1.9 dB to spare against 6 dB. These are schematic figures with estimated
wire loads. The drawn and extracted core is the next step, and the band
must be measured again on it.
