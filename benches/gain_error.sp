* Gain-4 gain error
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/gain_error_stimulus.spice
.csparam stop_time={stop_time}
.csparam sample_1={sample_1}
.csparam sample_2={sample_2}

.save v(voutp) v(voutn)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic

* Outputs at the end of both amplify phases
* Taken at the pins 2 ns before the SAR stand-in opens, so its own charge injection stays out of the PGA's gain.
let output = v(voutp)-v(voutn)
meas tran plus find output at=$&sample_1
meas tran minus find output at=$&sample_2
let gain = (plus-minus)/0.5
let error_pct = 100*(gain/4-1)
let offset_mv = 1e3*(plus+minus)/2
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "gain_error_g4_pct = $&error_pct"
.endc
.end
