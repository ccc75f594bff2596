* Gain-16 autozero loop gain
.include cells/pga.spice
.param gain4=0 gain16=1 sample=1
.include benches/include/loop_network.spice

* Ties on the outputs
* The outputs reach only gates and capacitors, so each gets a 1 Tohm tie to VCMI, where the
* autozero loop holds it.
rtieop outp vcmi 1e12
rtieon outn vcmi 1e12

* Starting point
* Newton found no operating point at ss_3v0_m40 from its own start, so the outputs and the OTA
* inputs start at VCMI, where the loop holds them.
.nodeset v(outp)=1.0 v(outn)=1.0 v(topp)=1.0 v(topn)=1.0 v(gatep)=1.0 v(gaten)=1.0

* Held SAR capacitors
* The SAR stand-in's switch is open in PHI1, so its capacitors get 1 Gohm ties, as in cm_loop.
rholdp sarp vocm 1e9
rholdn sarn vocm 1e9

* Stiff common-mode servo
* Through 1 Tohm alone the servo leaves millivolts of common-mode error, so a 1e12 H choke ties the
* control node at DC, as in cm_loop, and the clamp keeps Newton's trial points within the supply.
bclamp ctlclamp 0 v=max(0.4,min(1.7,v(ctlservo)))
lservo ctrl ctlclamp 1e12

.control

* Switch state
* The operating point is the first plot. The autozero, noise-hold and second-pair lines must be
* high and the top-plate, reset and amplify lines low.
let vdda_op = op1.v(vdda)
foreach line saz snh scm s1
  let level = op1.v($line)/vdda_op
  if abs(level-1) > 0.01
    echo "error = line $line is not high in the gain-16 PHI1"
    quit 1
  end
end
foreach line s1e sro s2 s2g1 s2g4 s2fb s2sb sarg
  let level = op1.v($line)/vdda_op
  if abs(level) > 0.01
    echo "error = line $line is not low in the gain-16 PHI1"
    quit 1
  end
end

* Output common mode
* Both outputs must sit near VCMI, where the second CMFB pair and the autozero loop hold them.
let error_p = op1.v(outp)-op1.v(vcmi)
let error_n = op1.v(outn)-op1.v(vcmi)
let error_p_mv = error_p*1000
let error_n_mv = error_n*1000
echo "outp_error_mv = $&error_p_mv"
echo "outn_error_mv = $&error_n_mv"
if abs(error_p) > 5e-3 | abs(error_n) > 5e-3
  echo "error = the outputs are not at VCMI in the gain-16 PHI1"
  quit 1
end

* Crossover and margin
* A failed meas keeps the value it had, so each starts from a value it cannot give.
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let crossover_hz = -1
let phase_deg = 1e6
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase when loop_db=0 fall=1
if crossover_hz < 0 | phase_deg > 1e5
  echo "error = the loop gain never falls through 0 dB"
  quit 1
end
let margin = 180+phase_deg
let crossover_mhz = crossover_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
