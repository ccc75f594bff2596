* Gain-4 gain error
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/gain_error_stimulus.spice

.save v(voutp) v(voutn)

.control
set num_threads=1
tran 0.1n 2400n 0 0.5n uic

* Outputs at the end of both amplify phases
* Taken at the pins 2 ns before the SAR stand-in opens, so its own charge injection stays out of the PGA's gain.
let output = v(voutp)-v(voutn)
meas tran plus find output at=1390n
meas tran minus find output at=2390n
let gain = (plus-minus)/0.5
let error_pct = 100*(gain/4-1)
echo "gain = $&gain"
echo "gain_error_g4_pct = $&error_pct"
.endc
.end
