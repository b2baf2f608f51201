iq_pd bench
* ----------------------------------------------------------------------------
* iq_pd.sp  quadrature mixer current, iref and stress with en low
* ----------------------------------------------------------------------------
* en is low from the start, so the transient starts from the en-low
* operating point. Every node is written, because pd_post.py reads each
* device's terminals, and the record keeps the single mixer's name.

.param a_rf=44.72m f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=1n
.include fixture_iq.spice
.param en_from=0 en_to=0

.control
set wr_singlescale
set wr_vecnames
tran 10p 20n 0 10p
wrdata pd.data allv i(vdd) i(vref)
.endc

.end
