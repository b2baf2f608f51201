model AC responses
* ----------------------------------------------------------------------------
* model_ac.sp  input network, quad load and IF stage, switches frozen
* ----------------------------------------------------------------------------
* One frozen copy with the wire loads of the top cell. The first run drives
* the RF pins from two antiphase 50 ohm sources of 1 V open-circuit in all.
* The second injects 0.5 A into qp and draws it from qn, which makes
* v(qp, qn) the drain voltage per unit of the quad's differential current.

${models}
.param lo_peak=${lo_peak}

Vdd     vdd  0 {vdd}
Iaref   vdd  aref ${iref}
Xabias  aref avtail avgrf avglo avgif vdd aenb vdd 0                           dl_bias
Xarf    arfp arfn agp agn avgrf 0                                     dl_rf_input
Ealbp   albp 0 vol='v(avglo) + lo_peak'
Valbn   albn 0 0
Xacore  agp agn avtail albp albn aqpc aqnc aigp aign aifp aifn aisp aisn 0  dl_core
Vaqp    aqp  aqpc 0
Vaqn    aqn  aqnc 0
Xaloads aqp aqn aigp aign avgif aifp aifn aisp aisn vdd 0             dl_loads
Raload  aifp aifn 1k
Caload  aifp aifn 0.5p

* Sources
Vasp    asp  0    DC 0 AC 0.5
Rasp    asp  arfp 50
Vasn    asn  0    DC 0 AC 0.5 180
Rasn    asn  arfn 50
Iaq     aqn  aqp  DC 0 AC 0

* Wire loads of the top cell
Cwgp    agp   0 10f
Cwgn    agn   0 10f
Cwqp    aqp   0 15f
Cwqn    aqn   0 15f
Cwigp   aigp  0 5f
Cwign   aign  0 5f
Cwifp   aifp  0 10f
Cwifn   aifn  0 10f
Cwisp   aisp  0 5f
Cwisn   aisn  0 5f
Cwtail  avtail 0 10f
Cwgrf   avgrf 0 10f
Cwglo   avglo 0 10f
Cwgif   avgif 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 1meg 40g
wrdata model_ac_rf.data v(arfp) v(arfn) v(agp) v(agn) i(vaqp) i(vaqn)
destroy all

alter @vasp[acmag] = 0
alter @vasn[acmag] = 0
alter @iaq[acmag] = 0.5
ac dec 40 1meg 40g
wrdata model_ac_if.data v(aqp) v(aqn) v(aigp) v(aign) v(aifp) v(aifn)
.endc

.end
