* ----------------------------------------------------------------------------
* cg_bands.spice  transients at 1.0, 2.4 and 3.0 GHz RF
* ----------------------------------------------------------------------------
* The including deck sets the vectors to write in the variable probes.

.control
set wr_singlescale
set wr_vecnames

* 1.0 GHz
alterparam f_rf=1.0g
alterparam f_lo=0.9g
reset
tran 1p 60n 0 2p
wrdata cg_1g0.data $probes
destroy all

* 2.4 GHz
alterparam f_rf=2.4g
alterparam f_lo=2.3g
reset
tran 1p 60n 0 2p
wrdata cg_2g4.data $probes
destroy all

* 3.0 GHz
alterparam f_rf=3.0g
alterparam f_lo=2.9g
reset
tran 1p 60n 0 2p
wrdata cg_3g0.data $probes
destroy all
.endc
