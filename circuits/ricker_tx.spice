.subckt ricker_tx rfin rfout vcc iref gnd

* BIAS
xbias iref ib_pre ib_drv ib_out vcc gnd pa_bias

* SIGNAL PATH
xmatch_in rfin pre_b gnd pa_match_in
xpredriver pre_b pre_c ib_pre gnd pa_predriver
xmatch_12 pre_c drv_b vcc gnd pa_match_12
xcore drv_b drv_c out_b out_c ib_drv ib_out gnd pa_core
xmatch_23 drv_c out_b vcc gnd pa_match_23
xmatch_out out_c rfout vcc gnd pa_match_out
.ends ricker_tx
