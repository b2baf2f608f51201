lo_phases_skew bench
* ----------------------------------------------------------------------------
* lo_phases_skew.sp  edge timing of the four switch-gate phases
* ----------------------------------------------------------------------------
* Only dl_lo_phases comes from its layout. The inverters of dl_lo_iq drive it
* from the quadrature LO at 0 dBm and 2.9 GHz, as in the top cell, and each
* phase drives a 100 fF stand-in for its two switch gates and the top cell's
* 20 fF estimate of its line. vglo is held at its tt value.

.param a_lo=0.4472 f_lo=2.9g
.include ../cells/dl_lo_iq.spice

Vdd   vdd  0 {vdd}
Venb  enb  0 0
Vglo  vglo 0 1.45

* LO, I and Q, each two antiphase 50 ohm sources
Vloip loisp 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 0)
Rloip loisp loip 50
Vloin loisn 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 180)
Rloin loisn loin 50
Vloqp loqsp 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 -90)
Rloqp loqsp loqp 50
Vloqn loqsn 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 90)
Rloqn loqsn loqn 50

* Inverters and phase gates, wired as in the top cell
Xlo loip loin loqp loqn xip xin xqp xqn xip xin xqp xqn enb vlo vdd 0 dl_lo_iq
Xph xip xin xqp xqn g0 g90 g180 g270 vglo vlo 0                     dl_lo_phases

Cwire_xip  xip  0 5f
Cwire_xin  xin  0 5f
Cwire_xqp  xqp  0 5f
Cwire_xqn  xqn  0 5f

* Switch gates and their lines
Cgate0   g0   0 100f
Cgate90  g90  0 100f
Cgate180 g180 0 100f
Cgate270 g270 0 100f
Cwire_g0   g0   0 20f
Cwire_g90  g90  0 20f
Cwire_g180 g180 0 20f
Cwire_g270 g270 0 20f

.save v(g0) v(g90) v(g180) v(g270)

.control
set wr_singlescale
set wr_vecnames
tran 0.2p 28n 0 0.2p
wrdata lo_phases_skew.data v(g0) v(g90) v(g180) v(g270)
.endc

.end
