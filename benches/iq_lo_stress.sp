iq_lo_stress bench
* ----------------------------------------------------------------------------
* iq_lo_stress.sp  largest device voltage with the LO running
* ----------------------------------------------------------------------------
* en high, LO at 0 dBm and 0.9 GHz, then at 2.9 GHz, RF at -20 dBm. Every
* node is written, because the post script reads each device's terminals.
* The run starts from the operating point with the LO stopped, and the
* first edges kick the switch gates through their couplings, so the post
* script reads from 20 ns, four time constants of the gate bias.

.param a_rf=44.72m f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=1n
.include fixture_iq.spice

.control
set wr_singlescale
set wr_vecnames
tran 10p 40n 0 10p
wrdata stress_0g9.data allv
alterparam f_lo=2.9g
alterparam f_rf=3.0g
reset
tran 10p 40n 0 10p
wrdata stress_2g9.data allv
.endc

.end
