model RF pair sweep
* ----------------------------------------------------------------------------
* model_rf.sp  RF pair DC sweep, switches frozen
* ----------------------------------------------------------------------------
* The drains of the core reach its loads through zero-volt sources, which
* read the quad's currents.

${models}
.param lo_peak=${lo_peak}

Vdd     vdd  0 {vdd}

* lbn sits at ground, so its switches are off and each quad drain carries
* one side of the pair.

Ipref   vdd  pref ${iref}
Xpbias  pref pvtail pvgrf pvglo pvgif vdd penb vdd 0                           dl_bias
Vprf    prf  0 0
Epgp    pgp  0 vol='v(pvgrf) + v(prf)/2'
Epgn    pgn  0 vol='v(pvgrf) - v(prf)/2'
Eplbp   plbp 0 vol='v(pvglo) + lo_peak'
Vplbn   plbn 0 0
Xpcore  pgp pgn pvtail plbp plbn pqpc pqnc pigp pign pifp pifn pisp pisn 0  dl_core
Vpqp    pqp  pqpc 0
Vpqn    pqn  pqnc 0
Xploads pqp pqn pigp pign pvgif pifp pifn pisp pisn vdd 0             dl_loads
Rpload  pifp pifn 1k
Cpload  pifp pifn 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc Vprf ${rf_sweep}
wrdata model_rf_sweep.data i(vpqp) i(vpqn)
.endc

.end
