* Startup with RST_N tied high
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/startup_tied_stimulus.spice
.csparam stop_time={stop_time}

.save v(voutp) v(voutn) v(vdda) v(xfix.xpga.ctrl) v(xfix.xpga.vbn)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1

* Run length
* The released and tied cases are two benches, so they run side by side, and one deck with both
* would take the sum. Both keep eight cycles, which judge a start up to about 5.5 us, so a later
* start fails the bench although the row allows 20 us. With 24 cycles each run took 17 to 20
* minutes on the extracted core under the whole run's load.

* RST_N high from power-up
* With no reset the CMFB preset never happens, so the loop starts from uncharged sense capacitors.
tran 0.1n $&stop_time 0 2n uic
let output = v(voutp)-v(voutn)
wrdata startup.txt output v(vdda)

* Common mode and CMFB control node, for diagnosis
let common = (v(voutp)+v(voutn))/2
wrdata startup_nodes.txt common v(xfix.xpga.ctrl) v(xfix.xpga.vbn)
echo "simulated = 1"
.endc
.end
