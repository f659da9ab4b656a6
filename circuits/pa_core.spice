.subckt pa_core drv_b drv_c out_b out_c ib_drv ib_out gnd
xdriver drv_b drv_c ib_drv gnd pa_driver
xoutput out_b out_c ib_out gnd pa_output
.ends pa_core
