load pull point of the output stage
.include ${header}
${supply}
.include ${netlist}
.include ${parts}
.param f0=61.5e9

* SOURCE AND INPUT MATCH
* The drive's peak EMF is v(env). ricker_tx.loadpull sets venvset level by level while the
* transient runs, and the 30 ps RC makes each step a short ramp.
venvset envset 0 dc ${amplitude}
renv envset env 1k
cenv env 0 30f
bsource generator 0 v = v(env) * sin(2 * pi * f0 * time)
rsource generator in 50
cblock in mid 10p
cshunt mid 0 ${input_c}
lseries mid bmatch ${input_l}
ibase 0 bmatch dc 0 ac 1

* SUPPLY
* Bond wire and pad, with a damped bypass at vcc in place of the output match's.
vsupply supply 0 {vdd}
lbond supply pad 0.5n
rbond pad vcc 0.2
csupply vcc supplydamp 4p
rsupply supplydamp 0 10

* OUTPUT STAGE
* The bench gives the reference current that the mirror gives in the amplifier. The
* array's collector current is probed on the array side of the collector wiring.
iref vcc ib dc ${iref}
xwireb bmatch b loadpull_wire_b
xout b arr ib corevss pa_output
xwirevss corevss 0 loadpull_wire_vss
vprobearr arr arrwire dc 0
xwirec arrwire c loadpull_wire_c

* TUNER
xtuner c vcc 0 loadpull_tuner ${tuner}

.control
set num_threads=1
set filetype=binary
${analyses}
.endc
.end
