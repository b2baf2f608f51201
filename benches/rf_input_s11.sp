rf_input_s11 bench
* ----------------------------------------------------------------------------
* rf_input_s11.sp  RF port match with the drawn input network
* ----------------------------------------------------------------------------
* AC with the LO stopped, as in the s11 sweep. Only dl_rf_input comes from its
* layout, so the other leaf cells are included here.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture.spice
.include ../cells/dl_bias.spice
.include ../cells/dl_lo_buffer.spice
.include ../cells/dl_core.spice
.include ../cells/dl_loads.spice

.save v(rfp) v(rfn) v(rfsp2) v(rfsn2)

.control
set wr_singlescale
set wr_vecnames
ac lin 91 0.5g 5g
wrdata s11.data v(rfp) v(rfn) v(rfsp2) v(rfsn2)
.endc

.end
