.subckt thrax_coil a b sub l=1n q=10 csub=50f

* series loss sets q at 2.44 GHz
rloss a mid {2*3.14159265*2.44e9*l/q}
lcoil mid b {l}

* substrate capacitance at each end
csub_a a sub {csub}
csub_b b sub {csub}

.ends thrax_coil
