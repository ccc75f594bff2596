* Gain-1 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/settle_g1_stimulus.spice
.csparam stop_time={stop_time}
.csparam amplify_2={amplify_2}
.csparam sample_2={sample_2}

.save v(voutp) v(voutn) v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic
let output = v(voutp)-v(voutn)
wrdata settle.txt output
wrdata boosters.txt v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn)

* Booster outputs over the step
* The rising side's NMOS cascode can cut off during the gain-1 slew, so its booster may rail and must recover.
meas tran booster_n_low min v(xfix.xpga.gnp) from=$&amplify_2 to=$&sample_2
meas tran booster_n_high max v(xfix.xpga.gnn) from=$&amplify_2 to=$&sample_2
meas tran booster_p_low min v(xfix.xpga.gpp) from=$&amplify_2 to=$&sample_2
meas tran booster_p_high max v(xfix.xpga.gpn) from=$&amplify_2 to=$&sample_2
echo "simulated = 1"
.endc
.end
