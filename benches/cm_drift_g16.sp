* Gain-16 common-mode drift
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/cm_drift_g16_stimulus.spice

* Timing of the first cycle
* Every later reading is a whole number of periods after it.
.csparam stop_time={stop_time}
.csparam cycle_1={cycle_1}
.csparam cycle_2={cycle_2}
.csparam phi1e_fall_1={phi1e_fall_1}
.csparam sample_1={sample_1}

* Outputs and their targets
.save v(voutp) v(voutn) v(xfix.vcmi) v(xfix.vocm)

* Solver
* KLU, with the 2 ns step ceiling below, as in the settling runs
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic
let common = (v(voutp)+v(voutn))/2
let period = cycle_2-cycle_1

* Cycles, as DRIFT_CYCLES in scripts/sequence_stimulus.py
* A reading past the record's end fails its meas, so a shorter record stops the deck.
let count = 20

* Phase ends
* PHI1 is read 2 ns before PHI1E falls at the pin, while the autozero loop still holds the outputs
* at VCMI, and PHI2 at the sample instant, 2 ns before the SAR stand-in opens.
let phi1_ends = vector(count)
let phi2_ends = vector(count)
let index = 0
while index < count
  let phi1_time = phi1e_fall_1-2.5e-9+index*period
  let phi2_time = sample_1+index*period
  let cycle = index+1

  * A failed meas keeps the value it had, so each starts from a value it cannot give.
  let phi1_common = -1e3
  let phi2_common = -1e3
  let phi1_vcmi = -1e3
  let phi1_vocm = -1e3
  let phi2_vcmi = -1e3
  let phi2_vocm = -1e3
  meas tran phi1_common find common at=$&phi1_time
  meas tran phi2_common find common at=$&phi2_time
  meas tran phi1_vcmi find v(xfix.vcmi) at=$&phi1_time
  meas tran phi1_vocm find v(xfix.vocm) at=$&phi1_time
  meas tran phi2_vcmi find v(xfix.vcmi) at=$&phi2_time
  meas tran phi2_vocm find v(xfix.vocm) at=$&phi2_time
  if phi1_common < -1e2 | phi2_common < -1e2 | phi1_vcmi < -1e2 | phi1_vocm < -1e2 | phi2_vcmi < -1e2 | phi2_vocm < -1e2
    echo "error = cycle $&cycle: a common-mode reading did not run"
    quit 1
  end
  echo "cycle $&cycle: common mode $&phi1_common V at the end of PHI1, $&phi2_common V at the end of PHI2"

  * Gain-16 state
  * At gains 1 and 4 the PHI1 outputs sit at VOCM, so a range that never took would give no drift.
  * Each phase must end nearer its own target than the other one, which leaves a drift of any
  * size to the figure.
  if abs(phi1_common-phi1_vcmi) > abs(phi1_common-phi1_vocm) | abs(phi2_common-phi2_vocm) > abs(phi2_common-phi2_vcmi)
    echo "error = cycle $&cycle: the output common mode is not nearer VCMI in PHI1 and VOCM in PHI2"
    quit 1
  end
  let phi1_ends[index] = phi1_common
  let phi2_ends[index] = phi2_common
  let index = index+1
end

* Largest distance from each phase's first value
let phi1_drift = vecmax(abs(phi1_ends-phi1_ends[0]))
let phi2_drift = vecmax(abs(phi2_ends-phi2_ends[0]))
let phi1_drift_mv = phi1_drift*1000
let phi2_drift_mv = phi2_drift*1000
let drift_mv = phi1_drift_mv
if phi2_drift_mv > drift_mv
  let drift_mv = phi2_drift_mv
end
echo "phi1_drift_mv = $&phi1_drift_mv"
echo "phi2_drift_mv = $&phi2_drift_mv"
echo "cm_drift_g16_mv = $&drift_mv"
.endc
.end
