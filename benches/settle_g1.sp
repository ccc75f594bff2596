* Gain-1 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/settle_g1_stimulus.spice

.save v(voutp) v(voutn) v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn)

.control
set num_threads=1
tran 0.1n 2895n 0 0.5n uic
let output = v(voutp)-v(voutn)
wrdata settle.txt output
wrdata boosters.txt v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn)

* Booster outputs over the step
* The rising side's NMOS cascode can cut off during the gain-1 slew, so its booster may rail and must recover.
meas tran booster_n_low min v(xfix.xpga.gnp) from=1890n to=2887n
meas tran booster_n_high max v(xfix.xpga.gnn) from=1890n to=2887n
meas tran booster_p_low min v(xfix.xpga.gpp) from=1890n to=2887n
meas tran booster_p_high max v(xfix.xpga.gpn) from=1890n to=2887n
echo "simulated = 1"
.endc
.end
