* lumped inductor, Q = 15 at f0
* loss = 0: parallel loss (no DC drop, Q falls above f0)
* loss = 1: series loss (Q rises above f0), for the stability bench
.subckt ind_q15 a b l=100p f0=61.5e9 loss=0
lcore a m {l}
rseries m b {loss > 0.5 ? 2*3.14159265*f0*l/15 : 1e-6}
rshunt a b {loss > 0.5 ? 1e12 : 15*2*3.14159265*f0*l}
.ends ind_q15
