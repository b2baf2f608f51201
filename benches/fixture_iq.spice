* ----------------------------------------------------------------------------
* fixture_iq.spice  sources and IF loads around the quadrature mixer
* ----------------------------------------------------------------------------
* The deck sets a_rf, f_rf, a_rf2, f_rf2, a_lo, f_lo, ramp and t_ramp.
* Amplitudes are the open-circuit peak of each 50 ohm source. The Q LO
* lags the I LO by 90 degrees.

.include ../cells/dome_ladder_iq.spice

* Supply, reference current and enable
* ramp = 1 starts all three from zero, ramp = 0 holds them steady. The
* reference current has a supply of its own at the vdd value, so that i(vdd)
* is the IP's own current. en steps from en_from to en_to (0 or 1) at t_en,
* after t_ramp, with a 100 ps edge from a 100 ohm driver. A deck that changes
* these three sets them after including this file, since the last .param wins.
.param iref_dc=100u en_from=1 en_to=1 t_en=1
Vdd   vdd  0    PWL(0 {vdd*(1-ramp)} {t_ramp} {vdd})
Vref  vref 0    PWL(0 {vdd*(1-ramp)} {t_ramp} {vdd})
Iref  vref iref PWL(0 {iref_dc*(1-ramp)} {t_ramp} {iref_dc})
Ven   ens  0    PWL(0 {en_from*vdd*(1-ramp)} {t_ramp} {en_from*vdd} {t_en} {en_from*vdd}
+                   {t_en+100p} {en_to*vdd})
Ren   ens  en   100

* RF, two antiphase 50 ohm sources with a second tone each
Vrfp  rfsp  0     DC 0 AC 0.5     SIN(0 {a_rf}  {f_rf}  0 0 0)
Vrfp2 rfsp2 rfsp  DC 0            SIN(0 {a_rf2} {f_rf2} 0 0 0)
Rrfp  rfsp2 rfp   50
Vrfn  rfsn  0     DC 0 AC 0.5 180 SIN(0 {a_rf}  {f_rf}  0 0 180)
Vrfn2 rfsn2 rfsn  DC 0            SIN(0 {a_rf2} {f_rf2} 0 0 180)
Rrfn  rfsn2 rfn   50

* LO, I and Q, each two antiphase 50 ohm sources
* lo_q_error adds to the Q LO's lag, in degrees, for the quadrature-error sweep.
.param lo_q_error=0
Vloip loisp 0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 0)
Rloip loisp loip  50
Vloin loisn 0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 180)
Rloin loisn loin  50
Vloqp loqsp 0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 {-90-lo_q_error})
Rloqp loqsp loqp  50
Vloqn loqsn 0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 {90-lo_q_error})
Rloqn loqsn loqn  50

* IF loads
Rloadi ifip ifin 1k
Cloadi ifip ifin 0.5p
Rloadq ifqp ifqn 1k
Cloadq ifqp ifqn 0.5p

Xdut  vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en dome_ladder_iq
