iq_power bench
* ----------------------------------------------------------------------------
* iq_power.sp  supply power of the quadrature mixer
* ----------------------------------------------------------------------------
* LO at 0 dBm and 2.3 GHz, RF at -30 dBm and 2.4 GHz. The supply current
* includes iref, which the power rows keep, from its own supply vref. The record keeps
* the single mixer's name, so that its post script reads it unchanged.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice

.save i(vdd) i(vref)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata power.data i(vdd) i(vref)
.endc

.end
