# The core's ground inductor did nothing

The drawn core's ground bars were estimated at about 3 pH, and a first top level carried them
as an ind_q15 between the core's gnd port and gnd. Raising it from 2 to 30 pH left the gain
unchanged to the third decimal.

## Cause
ngspice joins every net named gnd to node 0, inside subcircuits too. The devices inside
pa_driver and pa_output connect to their gnd port by name, so they were on node 0 whatever the
port was wired to, and the inductor was shorted at both ends.

## Fix
The inductor was taken out, since it only looked as if it modelled the ground. The core's ground
connection stays unmodelled, and the core_wiring row of `signoff/pending` says so. Modelling it
needs the core's ground port, its children's and the layout's label renamed away from gnd.

Every cell's ground port is now vss, and the top level carries the core's ground as
`xwire_vss` (3 pH). With it in place the amplifier first oscillated, as
`doc/failures/shared-core-ground.md` describes.

The figures come from `signoff sim signoff/pa_core.toml function` on the extracted core at
slow_hot.
