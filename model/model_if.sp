model IF stage sweep
* ----------------------------------------------------------------------------
* model_if.sp  IF stage DC sweep, gates driven about vgif
* ----------------------------------------------------------------------------

${models}
.param lo_peak=${lo_peak}

Vdd     vdd  0 {vdd}

* The coupling capacitors pass no DC, so the sweep drives the IF gates and
* the model carries the quad-drain voltage to them by the AC run.

Iiref   vdd  iref ${iref}
Xibias  iref ivtail ivgrf ivglo ivgif vdd ienb vdd 0                           dl_bias
Eirgp   irgp 0 vol='v(ivgrf)'
Eirgn   irgn 0 vol='v(ivgrf)'
Eilbp   ilbp 0 vol='v(ivglo) + lo_peak'
Vilbn   ilbn 0 0
Vif     iff  0 0
Eiigp   iigp 0 vol='v(ivgif) + v(iff)/2'
Eiign   iign 0 vol='v(ivgif) - v(iff)/2'
Xicore  irgp irgn ivtail ilbp ilbn iqp iqn iigp iign iifp iifn iisp iisn 0  dl_core
Xiloads iqp iqn iigp iign ivgif iifp iifn iisp iisn vdd 0             dl_loads
Riload  iifp iifn 1k
Ciload  iifp iifn 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc Vif ${if_sweep}
wrdata model_if_sweep.data v(iifp) v(iifn)
.endc

.end
