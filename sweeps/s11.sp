s11 sweep
* ----------------------------------------------------------------------------
* s11.sp  differential reflection of the RF port
* ----------------------------------------------------------------------------
* AC about the operating point with the LO stopped, so the quad rests with
* both sides half on. The two 50 ohm RF sources make the 100 ohm reference.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(rfp) v(rfn) v(rfsp2) v(rfsn2)

.control
set wr_singlescale
set wr_vecnames
ac lin 91 0.5g 5g
wrdata s11.data v(rfp) v(rfn) v(rfsp2) v(rfsn2)
.endc

.end
