model LO drive
* ----------------------------------------------------------------------------
* model_lo.sp  LO buffer driving the quad, RF silent
* ----------------------------------------------------------------------------
* The whole mixer with its RF sources silent, so the quad gates carry the
* load they have in operation. The script writes one transient a LO frequency.

${models}
.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ${root}/benches/fixture.spice
.param iref_dc=${iref}

.save v(xdut.lbp) v(xdut.lbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${runs}
.endc

.end
