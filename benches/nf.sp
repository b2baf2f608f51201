nf bench
* ----------------------------------------------------------------------------
* nf.sp  DSB noise figure estimate, switches frozen
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the quad is held in each LO
* state in turn and .noise is run on that linear circuit. A copy of the
* mixer is built from its leaf cells with the quad gates at vglo +/- lo_peak
* in place of the LO buffer, which leaves out the switches' noise during
* commutation. The post script scales the result to the DSB reference.
* A third run holds all four quad gates at ground. No RF-side noise then
* reaches the IF, so its output is the noise of the quad loads and the IF
* stage alone. This splits the noise by nets, since the drawn core's devices
* are renumbered and cannot be named.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=0 t_ramp=100n
.param lo_peak=0.36 lo_state=1 lo_on=1
.include fixture.spice

* Frozen copy
Xnbias  nref nvtail nvgrf nvglo nvgif vdd nenb vdd 0                      dl_bias
Xnrf    nrfp nrfn ngp ngn nvgrf 0                                dl_rf_input
Xncore  ngp ngn nvtail nlbp nlbn nqp nqn nigp nign nifp nifn nisp nisn 0  dl_core
Xnloads nqp nqn nigp nign nvgif nifp nifn nisp nisn vdd 0             dl_loads
Inref   vdd nref 100u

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
set wr_singlescale
set wr_vecnames

* LO high on lbp
noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata nf_high.data all
destroy all

* LO high on lbn
alterparam lo_state=-1
reset
noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata nf_low.data all
destroy all

* Quad off: the quad loads and the IF stage alone
alterparam lo_on=0
reset
noise v(nifp,nifn) vnrfp lin 2 100meg 2.4g 1
setplot noise1
wrdata nf_off.data all
.endc

.end
