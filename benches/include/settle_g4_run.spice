* Gain-4 settling run
* The settle_g4 bench and the model bench's step deck both include this after the top level, the
* fixture and the settle_g4 stimulus.
.csparam stop_time={stop_time}

.save v(voutp) v(voutn)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic
let output = v(voutp)-v(voutn)
wrdata settle.txt output
echo "simulated = 1"
.endc
