* Gain-4 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/settle_g4_stimulus.spice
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
.end
