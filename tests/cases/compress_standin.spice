* two-stage common-emitter stand-in for the compress bench
.subckt ricker_tx rfin rfout vcc iref en vss

* BIAS
rsink vcc iref 6k
rref_drv vcc ref_drv 700
xref_drv ref_drv ref_drv vss vss npn13G2 Nx=1
rref_out vcc ref_out 350
xref_out ref_out ref_out vss vss npn13G2 Nx=1
cref_drv ref_drv vss 2p
cref_out ref_out vss 2p
cbypass vcc damp 10p
rdamp damp vss 3

* DRIVER
cin rfin drv_b 1p
rb_drv ref_drv drv_b 2k
xq_drv drv_c drv_b vss vss npn13G2 Nx=4
xl_drv vcc drv_c ind_q15 l=150p
rdamp_drv vcc drv_c 60
c12 drv_c out_b 0.5p

* OUTPUT
rb_out ref_out out_b 1k
xq_out1 out_c out_b vss vss npn13G2 Nx=4
xq_out2 out_c out_b vss vss npn13G2 Nx=4
xl_out vcc out_c ind_q15 l=100p
cout out_c rfout 1p
.ends ricker_tx
