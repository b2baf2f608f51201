lo_iq_drop bench
* ----------------------------------------------------------------------------
* lo_iq_drop.sp  LO rail header drop in the quadrature mixer
* ----------------------------------------------------------------------------
* LO at 0 dBm and 2.3 GHz, RF at -30 dBm and 2.4 GHz, as the power bench.
* Only dl_lo_iq comes from its layout, so the other leaf cells are included
* here.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../cells/dl_bias.spice
.include ../cells/dl_rf_input.spice
.include ../cells/dl_lo_phases.spice
.include ../cells/dl_core_iq.spice
.include ../cells/dl_loads_iq.spice
.include fixture_iq.spice

.save v(vdd) v(xdut.vlo)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata lo_iq_drop.data v(vdd) v(xdut.vlo)
.endc

.end
