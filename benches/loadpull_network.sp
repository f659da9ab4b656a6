load pull networks of the output stage, AC only
.include ${header}
${supply}
.include ${netlist}
.include ${parts}
.param f0=61.5e9

* SUPPLY FOR EACH COPY
* Bond wire and pad, with the point bench's damped bypass, so that each copy sees the
* supply of the point bench and no copy couples into another.
.subckt loadpull_supply vcc vss
vsupply supply vss {vdd}
lbond supply pad 0.5n
rbond pad vcc 0.2
csupply vcc damp 4p
rsupply damp vss 10
.ends loadpull_supply

${body}

.control
set num_threads=1
set filetype=binary
${analyses}
.endc
.end
