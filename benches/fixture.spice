* ----------------------------------------------------------------------------
* fixture.spice  sources and IF load around the top cell
* ----------------------------------------------------------------------------
* The deck sets a_rf, f_rf, a_rf2, f_rf2, a_lo, f_lo, ramp and t_ramp, and
* iref_dc may be swept with signoff sim --at.
* Amplitudes are the open-circuit peak of each 50 ohm source.

.include ../cells/dome_ladder.spice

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

* LO, two antiphase 50 ohm sources
Vlop  losp  0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 0)
Rlop  losp  lop   50
Vlon  losn  0     DC 0 SIN(0 {a_lo} {f_lo} 0 0 180)
Rlon  losn  lon   50

* IF load
Rload ifp  ifn  1k
Cload ifp  ifn  0.5p

Xdut  vdd 0 rfp rfn lop lon ifp ifn iref en dome_ladder
