.subckt ricker_tx rfin rfout vcc iref en vss det ref

* BIAS
xbias iref en ib_pre ib_drv ib_out vcc vss pa_bias

* SIGNAL PATH
xmatch_in rfin pre_b vss pa_match_in
xpredriver pre_b pre_c ib_pre pre_vss pa_predriver
xmatch_12 pre_c drv_b vcc vss pa_match_12
xcore core_drv_b core_drv_c core_out_b core_out_c ib_drv ib_out core_vss core_drv_vss pa_core
xmatch_23 drv_c out_b vcc vss pa_match_23
xmatch_out out_c rfout vcc vss pa_match_out

* CORE WIRING
* A capacitance-only extraction of the drawn core holds no inductance, so the wiring
* between the core's devices and its ports is carried here, sized from the drawn wires.
xwire_drv_b drv_b core_drv_b ind_q15 l=9p        ; driver base strap, bar and buses
xwire_drv_c core_drv_c drv_c ind_q15 l=5p        ; driver collector trunk and tap
xwire_out_b out_b core_out_b ind_q15 l=20p       ; array base feed from the bottom edge
xwire_out_c core_out_c out_c ind_q15 l=16p       ; symmetric collector trunk and tap
xwire_vss core_vss vss ind_q15 l=1p             ; array's plates and bars to its four ties
xwire_drv_vss core_drv_vss vss ind_q15 l=0.4p   ; driver's emitter stacks and bars to its four ties

* PRE-DRIVER GROUND
* The pre-driver is not drawn. Its two Nx=4 units would sit in one row with each emitter
* stacked from Metal2 to TopMetal1 onto a 3 um TopMetal1 bar, tied to the plane at the
* bar's centre: 1.1 pH of stack and 2.2 pH of bar a unit, two units in parallel.
xwire_pre_vss pre_vss vss ind_q15 l=1.6p
* OUTPUT POWER DETECTOR
* Placed beside the antenna pad. Its 30 um TopMetal2 feed from the port is carried here.
xwire_det rfout det_rf ind_q15 l=12p
xcwire_det det_rf vss cparasitic c=3f
xdetector det_rf det ref en vcc vss pa_detector
.ends ricker_tx
