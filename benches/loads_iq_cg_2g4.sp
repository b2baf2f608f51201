loads_iq_cg_2g4 bench
* ----------------------------------------------------------------------------
* loads_iq_cg_2g4.sp  I and Q gain at 2.4 GHz on the drawn IQ loads
* ----------------------------------------------------------------------------
* RF at -30 dBm available, LO at 0 dBm and 100 MHz below the RF.
* Only dl_loads_iq comes from its layout, so the other leaf cells are included here.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice
.include ../cells/dl_bias.spice
.include ../cells/dl_rf_input.spice
.include ../cells/dl_lo_iq.spice
.include ../cells/dl_lo_phases.spice
.include ../cells/dl_core_iq.spice

.save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_cg_2g4.data v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc

.end
