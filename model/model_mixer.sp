model transistor gain
* ----------------------------------------------------------------------------
* model_mixer.sp  whole mixer at 2.4 GHz, the model's reference
* ----------------------------------------------------------------------------
* As the 2.4 GHz run of the cg bench: RF at -30 dBm, LO at 0 dBm and
* 2.3 GHz, the IF read over 50 to 60 ns.

${models}
.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ${root}/benches/fixture.spice
.param iref_dc=${iref}

.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata model_mixer.data v(rfp) v(rfn) v(ifp) v(ifn)
.endc

.end
