* Supply step during the amplify phase
* Runs the first gain-4 sample of the gain-error sequence twice, once as it is and once with VDDA
* stepped up by 100 mV in the middle of PHI2, and compares the outputs that the SAR stand-in holds.
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/gain_error_stimulus.spice
.csparam sample_1={sample_1}
.csparam supply={vdd}

.save v(voutp) v(voutn) v(vdda)

* Solver
.options klu

.control
set num_threads=1

* Plain run
tran 0.1n 1.4u 0 2n uic
let output = v(voutp)-v(voutn)
meas tran plain find output at=$&sample_1
set plain_output = $&plain

* Run with the step
* VDDA steps 140 ns after PHI2 rises and stays up to the sample.
let high = supply+0.1
alter @vdda[pwl] = [ 0 0 20n $&supply 1030n $&supply 1031n $&high ]
tran 0.1n 1.4u 0 2n uic
let output = v(voutp)-v(voutn)
meas tran stepped find output at=$&sample_1
meas tran supply_end find v(vdda) at=$&sample_1

* Figures
let change_lsb = abs(stepped-$plain_output)/(2/4096)
let step_seen = supply_end-supply
echo "held_output_v = $plain_output"
echo "supply_step_v = $&step_seen"
echo "supply_step_lsb = $&change_lsb"
.endc
.end
