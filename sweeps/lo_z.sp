lo_z sweep
* ----------------------------------------------------------------------------
* lo_z.sp  differential input impedance of the LO port
* ----------------------------------------------------------------------------
* AC about the operating point. The fixture's LO sources carry no AC, so it
* is set here by alter, and the RF sources stay in place and silent.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(lop) v(lon) v(losp) v(losn)

.control
set wr_singlescale
set wr_vecnames

* LO sources only
alter @vrfp[acmag]=0
alter @vrfn[acmag]=0
alter @vlop[acmag]=0.5
alter @vlon[acmag]=0.5
alter @vlon[acphase]=180

ac lin 41 0.9g 2.9g
wrdata lo_z.data v(lop) v(lon) v(losp) v(losn)
.endc

.end
