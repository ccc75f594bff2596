* Gain-4 gain error
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/gain_error_stimulus.spice

.save v(sarp) v(sarn)

.control
set num_threads=1
tran 0.1n 2100n 0 0.5n

* Held SAR samples of both amplify phases
meas tran plus find v(sarp,sarn) at=1094n
meas tran minus find v(sarp,sarn) at=2094n
let gain = (plus-minus)/0.5
let error_pct = 100*(gain/4-1)
echo "gain = $&gain"
echo "gain_error_g4_pct = $&error_pct"
.endc
.end
