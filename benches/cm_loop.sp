* Common-mode loop gain
.include cells/pga.spice
.param sample=1 gain4=0 gain16=0
.include benches/include/held_network.spice

* Ties on the outputs
* In PHI1 the open SAR switch leaves the outputs with no DC path but the boosted output resistance.
* Newton then finds no operating point at -40 C, so each gets a 1 Tohm tie to VOCM, where it sits
* in operation. In the gain-16 PHI1 the autozero loop holds the outputs at VCMI, and the tie's
* 0.65 pA changes nothing.
rtieop outp vocm 1e12
rtieon outn vocm 1e12

* Held SAR capacitors
* In PHI1 the SAR stand-in's capacitors sit behind its open switch, where their 1 Tohm tie is too
* weak for Newton at -40 C. There they get 1 Gohm, which nothing the loop drives can feel through
* the open switch, and in PHI2 the tie is open. It is the one tie below 1 Tohm in the bench.
rholdp sarp vocm {1e9+(1-sample)*1e18}
rholdn sarn vocm {1e9+(1-sample)*1e18}

* Stiff common-mode servo
* Through 1 Tohm alone the servo leaves millivolts of common-mode error against the leakage of the
* control node. A 1e12 H choke from the servo output ties the node at DC and is above 6e13 ohm from
* 10 Hz up, so the loop gain is untouched over the sweep. The clamp keeps Newton's trial points for
* the control node within the supply, where the operating point lies anyway.
bclamp ctlclamp 0 v=max(0.4,min(1.7,v(ctlservo)))
lservo ctrl ctlclamp 1e12

.save v(junction_ctrl) v(ctrl) i(vm_ctrl) i(vz_ctrl) v(outp) v(outn) v(vocm) v(vdda) v(s1) v(s2g1) v(s2g4) v(sarg)
.save v(vcmi) v(saz) v(scm)

* Shunts on every node
* The CMFB pairs and the noise-hold capacitor leave plates that only junctions tie down while their
* switches are open. At ss_3v0_m40 Newton then found a false operating point in the first release's
* PHI1, with the outputs 0.97 V below VOCM. 1 Tohm from every node to ground gives it the right one
* and moves no crossover by more than the printed digits.
.options rshunt=1e12

* Middlebrook analysis at the CMFB control node
* The break is single ended, so each ratio is taken on its own side. The voltage ratio is minus
* the driving side over the driven side, the current ratio the current into the driving side over
* the current into the driven side, and the loop gain is then (Tv*Ti - 1)/(Tv + Ti + 2).
.control
set num_threads=1

* Held states
* The gain-16 PHI1 joins the outputs to the top plates through the autozero switches and puts the
* second CMFB pair on duty, which holds the outputs at VCMI.
set states = ( sample amplify amplify_g4 sample_g16 )
set samples = ( 1 0 0 1 )
set gains = ( 0 0 1 0 )
set gains16 = ( 0 0 0 1 )
let margins = vector(4)
let index = 0
foreach state $states
  let number = index + 1
  set position = $&number

  * Switch state
  alterparam sample = $samples[$position]
  alterparam gain4 = $gains[$position]
  alterparam gain16 = $gains16[$position]
  reset
  op
  let sample_level = v(s1)/v(vdda)
  let g1_level = v(s2g1)/v(vdda)
  let g4_level = v(s2g4)/v(vdda)
  let sar_level = v(sarg)/v(vdda)
  let autozero_level = v(saz)/v(vdda)
  let select_level = v(scm)/v(vdda)
  let autozero_expected = $samples[$position]*$gains16[$position]
  if abs(sample_level-$samples[$position]) > 0.01 | abs(g4_level-$gains[$position]) > 0.01
    echo "error = $state: the switch lines did not take the state"
    quit 1
  end
  if abs(g1_level+sample_level+g4_level-1) > 0.01 | abs(sar_level+sample_level-1) > 0.01
    echo "error = $state: the switch lines did not take the state"
    quit 1
  end
  if abs(autozero_level-autozero_expected) > 0.01 | abs(select_level-autozero_expected) > 0.01
    echo "error = $state: the switch lines did not take the state"
    quit 1
  end

  * Common-mode target
  * VOCM, and VCMI in the gain-16 PHI1
  let target = v(vocm)+autozero_expected*(v(vcmi)-v(vocm))
  let offset = (v(outp)+v(outn))/2-target
  let offset_mv = offset*1000
  echo "{$state}_common_mode_error_mv = $&offset_mv"
  if abs(offset) > 5e-3
    echo "error = $state: the servo missed the output common mode by $&offset V"
    quit 1
  end
  if abs(v(outp)-target) > 5e-3 | abs(v(outn)-target) > 5e-3
    echo "error = $state: an output is more than 5 mV from the common-mode target"
    quit 1
  end

  * Voltage injection
  alter vz_ctrl ac = 1
  ac dec 40 10 3g
  set voltage_plot = $curplot
  let voltage_ratio = -v(junction_ctrl)/v(ctrl)

  * Current injection
  alter vz_ctrl ac = 0
  alter iz_ctrl ac = 1
  ac dec 40 10 3g
  let current_ratio = -i(vm_ctrl)/i(vz_ctrl)
  let loop = ({$voltage_plot}.voltage_ratio*current_ratio-1)/({$voltage_plot}.voltage_ratio+current_ratio+2)
  wrdata loop_{$state}.txt loop

  * Crossover and margin
  * A failed meas keeps the value it had, so each starts from a value it cannot give.
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let {$state}_crossover_hz = -1
  let {$state}_phase_deg = 1e6
  meas ac {$state}_crossover_hz when loop_db=0 fall=1
  meas ac {$state}_phase_deg find loop_phase when loop_db=0 fall=1
  let crossover_hz = {$state}_crossover_hz
  let phase_deg = {$state}_phase_deg
  if crossover_hz < 0 | phase_deg > 1e5
    echo "error = $state: the loop gain never falls through 0 dB"
    quit 1
  end
  let margin = 180+phase_deg
  let crossover_mhz = crossover_hz/1e6
  echo "{$state}_crossover_mhz = $&crossover_mhz"
  echo "{$state}_phase_margin_deg = $&margin"
  let margins[index] = margin
  let index = index + 1
  setplot const
end

* Lowest margin
let margin_least = vecmin(margins)
echo "phase_margin_deg = $&margin_least"
.endc
.end
