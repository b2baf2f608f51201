two_tone_power sweep
* ----------------------------------------------------------------------------
* two_tone_power.sp  IIP3 bench at a tone power set by tone_dbm
* ----------------------------------------------------------------------------
* Run with signoff sim --at tone_dbm=...; the post script reads the same
* value from SIGNOFF_TONE_DBM. Each tone's open-circuit peak is 0.4472 V at
* 0 dBm into 50 ohm. The run lasts 200 ns, and the post script reads 150 to
* 200 ns, after the settling tail that 50 to 100 ns still holds.

.param tone_dbm=-20
.param tone_level={tone_dbm}
.param a_tone={0.4472136*pwr(10, tone_level/20)}
.param a_rf={a_tone} f_rf=2.40g a_rf2={a_tone} f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 200n 0 2p
wrdata iip3.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)
.endc

.end
