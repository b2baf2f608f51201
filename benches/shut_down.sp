shut_down bench
* ----------------------------------------------------------------------------
* shut_down.sp  supply current after en falls
* ----------------------------------------------------------------------------

.param a_rf=44.72m f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=1n
.include fixture.spice
.param en_from=1 en_to=0 t_en=20n

.save v(en) i(vdd)

.control
set wr_singlescale
set wr_vecnames
* A 50 ps step limit gave the figures of a 10 ps limit within 0.1% at ss_hot
* on the extracted cells, in a fifth of the time.
tran 5p 260n 0 50p
wrdata shut_down.data v(en) i(vdd)
.endc

.end
