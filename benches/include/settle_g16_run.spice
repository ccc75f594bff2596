* Gain-16 settling run
* The settle_g16 bench includes this after the top level, the fixture and the settle_g16 stimulus,
* and a model bench may include it the same way for the transistors' gain-16 step.
.csparam stop_time={stop_time}
.csparam amplify_2={amplify_2}
.csparam sample_2={sample_2}
.csparam phi1e_fall_2={phi1e_fall_2}

* Outputs, booster outputs and top plates
* The gap between the autozero and the amplify phase is judged on these.
.save v(voutp) v(voutn) v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn)
.save v(xfix.xpga.topp) v(xfix.xpga.topn)

* Solver
* KLU, with the 2 ns step ceiling below, as in the other settling runs
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic
let output = v(voutp)-v(voutn)
wrdata settle.txt output
wrdata gap.txt v(voutp) v(voutn)
wrdata records.txt v(xfix.xpga.gnp) v(xfix.xpga.gnn) v(xfix.xpga.gpp) v(xfix.xpga.gpn) v(xfix.xpga.topp) v(xfix.xpga.topn)

* Booster outputs over the step and top plates from the gap on
* meas prints each figure. A failed meas keeps the value it had, so each starts from a value it cannot give.
foreach name booster_n_low booster_n_high booster_p_low booster_p_high top_common_low top_common_high
  let $name = -1e3
end
meas tran booster_n_low min v(xfix.xpga.gnp) from=$&amplify_2 to=$&sample_2
meas tran booster_n_high max v(xfix.xpga.gnn) from=$&amplify_2 to=$&sample_2
meas tran booster_p_low min v(xfix.xpga.gpp) from=$&amplify_2 to=$&sample_2
meas tran booster_p_high max v(xfix.xpga.gpn) from=$&amplify_2 to=$&sample_2
let top_common = (v(xfix.xpga.topp)+v(xfix.xpga.topn))/2
meas tran top_common_low min top_common from=$&phi1e_fall_2 to=$&sample_2
meas tran top_common_high max top_common from=$&phi1e_fall_2 to=$&sample_2
if booster_n_low < -1e2 | booster_n_high < -1e2 | booster_p_low < -1e2 | booster_p_high < -1e2 | top_common_low < -1e2 | top_common_high < -1e2
  echo "error = a booster or top-plate measurement did not run"
  quit 1
end
echo "simulated = 1"
.endc
