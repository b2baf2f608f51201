model quad sweep
* ----------------------------------------------------------------------------
* model_quad.sp  switching quad DC sweep, RF pair offset
* ----------------------------------------------------------------------------
* The quad steers a small offset current of the RF pair, once each way, so
* the pair's balanced current cancels in the difference of the two sweeps.

${models}

Vdd     vdd  0 {vdd}

Iqref   vdd  qref ${iref}
Xqbias  qref qvtail qvgrf qvglo qvgif vdd qenb vdd 0                           dl_bias
Vqrf    qrf  0 ${rf_offset}
Eqgp    qgp  0 vol='v(qvgrf) + v(qrf)/2'
Eqgn    qgn  0 vol='v(qvgrf) - v(qrf)/2'
Vqlo    qlo  0 0
Eqlbp   qlbp 0 vol='v(qvglo) + v(qlo)/2'
Eqlbn   qlbn 0 vol='v(qvglo) - v(qlo)/2'
Xqcore  qgp qgn qvtail qlbp qlbn qqpc qqnc qigp qign qifp qifn qisp qisn 0  dl_core
Vqqp    qqp  qqpc 0
Vqqn    qqn  qqnc 0
Xqloads qqp qqn qigp qign qvgif qifp qifn qisp qisn vdd 0             dl_loads
Rqload  qifp qifn 1k
Cqload  qifp qifn 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc Vqlo ${lo_sweep}
wrdata model_quad_plus.data i(vqqp) i(vqqn)
destroy all
alter vqrf = ${rf_offset_minus}
dc Vqlo ${lo_sweep}
wrdata model_quad_minus.data i(vqqp) i(vqqn)
.endc

.end
