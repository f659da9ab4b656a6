.subckt pa_core drv_b drv_c out_b out_c ib_drv ib_out vss
xdriver drv_b drv_c ib_drv vss pa_driver
xoutput out_b out_c ib_out vss pa_output
.ends pa_core
