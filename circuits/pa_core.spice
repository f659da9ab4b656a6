.subckt pa_core drv_b drv_c out_b out_c ib_drv ib_out vss drv_vss
* drv_vss is tied to the plane apart from vss, so that the two stages share no ground
* inductance. vss is the array's return and carries the substrate of both stages.
xdriver drv_b drv_c ib_drv drv_vss vss pa_driver
xoutput out_b out_c ib_out vss pa_output
.ends pa_core
