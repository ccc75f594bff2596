* Gain error at gains 4 and 16
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/gain_error_stimulus.spice
.csparam stop_time={stop_time}
.csparam sample_1={sample_1}
.csparam sample_2={sample_2}
.csparam sample_3={sample_3}
.csparam sample_4={sample_4}
.csparam phi1e_fall_3={phi1e_fall_3}

* Noise gain at gain 16
* One 0.25 pF unit feeds back against the 4.00 pF array and about 0.2 pF on the top plate, the
* architecture's budget, so an offset left on the top plates would reach the output 17.8 times.
.param noise_gain_g16=17.8
.csparam noise_gain_g16={noise_gain_g16}

.save v(voutp) v(voutn) v(xfix.xpga.topp) v(xfix.xpga.topn)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic

* Outputs at the end of the amplify phases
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

* Gain 16
meas tran plus_g16 find output at=$&sample_3
meas tran minus_g16 find output at=$&sample_4
let gain_g16 = (plus_g16-minus_g16)/0.125
let error_g16_pct = 100*(gain_g16/16-1)
let offset_g16_mv = 1e3*(plus_g16+minus_g16)/2
echo "gain_g16 = $&gain_g16"
echo "offset_g16_mv = $&offset_g16_mv"
echo "gain_error_g16_pct = $&error_g16_pct"

* Offset held by the top plates
* The autozero loop leaves the OTA offset across the top plates 1 ns before PHI1E falls. Times
* the noise gain it is the output offset that gain 16 would show without the offset sample.
let held_at = phi1e_fall_3-1e-9
let plates = v(xfix.xpga.topp)-v(xfix.xpga.topn)
meas tran held_g16 find plates at=$&held_at
let uncancelled_g16_mv = 1e3*held_g16*noise_gain_g16
echo "uncancelled_offset_g16_mv = $&uncancelled_g16_mv"
.endc
.end
