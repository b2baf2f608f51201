model noise
* ----------------------------------------------------------------------------
* model_noise.sp  frozen-switch .noise of a mixer copy
* ----------------------------------------------------------------------------
* The frozen copy of the nf bench, with the quad gates at vglo +/- lo_peak in
* each LO state and then all at ground. The names follow that bench, so its
* post script's split of the noise serves here too.

${models}
.param lo_peak=${lo_peak} lo_state=1 lo_on=1

Vdd     vdd  0 {vdd}

* Frozen copy
Xnbias  nref nvtail nvgrf nvglo nvgif vdd nenb vdd 0                      dl_bias
Xnrf    nrfp nrfn ngp ngn nvgrf 0                                dl_rf_input
Xncore  ngp ngn nvtail nlbp nlbn nqp nqn nigp nign nifp nifn nisp nisn 0  dl_core
Xnloads nqp nqn nigp nign nvgif nifp nifn nisp nisn vdd 0             dl_loads
Inref   vdd nref ${iref}

* Frozen LO state
Elbp    nlbp 0 vol='lo_on*(v(nvglo) + lo_state*lo_peak)'
Elbn    nlbn 0 vol='lo_on*(v(nvglo) - lo_state*lo_peak)'

* RF source and IF load
* The load is noiseless because it stands for the next stage's input.
Vnrfp   nsp  0    DC 0 AC 1
Rnrfp   nsp  nrfp 50
Vnrfn   nsn  0    DC 0
Rnrfn   nsn  nrfn 50
Rnload  nifp nifn 1k noisy=0
Cnload  nifp nifn 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata model_noise_high.data all
destroy all

alterparam lo_state=-1
reset
noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata model_noise_low.data all
destroy all

alterparam lo_on=0
reset
noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata model_noise_off.data all
.endc

.end
