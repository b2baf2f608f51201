band sweep
* ----------------------------------------------------------------------------
* band.sp  conversion gain from 0.5 to 5 GHz
* ----------------------------------------------------------------------------
* RF at -30 dBm, LO at 0 dBm and 100 MHz below the RF, one transient a point.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
let points = vector(10)
let rf = (points + 1) * 0.5e9
let index = 0
while index < length(rf)
  let frequency = rf[index]
  let lo = frequency - 100e6
  alterparam f_rf = $&frequency
  alterparam f_lo = $&lo
  reset
  tran 1p 60n 0 2p
  set name = "band_{$&index}.data"
  wrdata $name v(rfp) v(rfn) v(ifp) v(ifn)

  let index = index + 1
end
.endc

.end
