* Booster loop gains
.include cells/pga.spice
.param gain4=0 gain16=0 sample=0
.include benches/include/held_network.spice

.save v(junction_gnp) v(gnp) i(vm_gnp) i(vz_gnp)
.save v(junction_gnn) v(gnn) i(vm_gnn) i(vz_gnn)
.save v(junction_gpp) v(gpp) i(vm_gpp) i(vz_gpp)
.save v(junction_gpn) v(gpn) i(vm_gpn) i(vz_gpn)

* Single-ended Middlebrook analysis at each booster output
* The main loop stays closed at gain 1, and one break is open at a time. With the junction on the
* driving side and the series source towards the cascode gate, the voltage ratio is
* -v(junction)/v(gate) and the current ratio is i(vm)/(-i(vz)), both positive at DC in a negative loop.
.control
set num_threads=1
op

foreach break gnp gnn gpp gpn

  * Voltage injection
  alter vz_$break ac = 1
  ac dec 40 10 3g
  let voltage_ratio = -v(junction_$break)/v($break)
  set voltage_plot = $curplot
  alter vz_$break ac = 0

  * Current injection
  alter iz_$break ac = 1
  ac dec 40 10 3g
  let current_ratio = -i(vm_$break)/i(vz_$break)
  alter iz_$break ac = 0

  * Loop gain
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
  wrdata loop_{$break}.txt loop

  * Negative feedback at the lowest frequency
  if real(loop[0]) <= 0
    echo "error: loop $break is not negative at the lowest frequency"
    quit 1
  end

  * Crossover and margin
  * Preset values show a meas that failed, which would otherwise leave nothing to test.
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover_hz = -1
  let phase_deg = 1e9
  meas ac crossover_hz when loop_db=0 fall=last
  meas ac phase_deg find loop_phase when loop_db=0 fall=last
  if crossover_hz <= 0
    echo "error: loop $break never falls through 0 dB"
    quit 1
  end
  if phase_deg >= 1e9
    echo "error: no phase read at the crossover of loop $break"
    quit 1
  end
  let margin = 180+phase_deg
  let crossover_mhz = crossover_hz/1e6
  set margin_$break = $&margin
  echo "{$break}_crossover_mhz = $&crossover_mhz"
  echo "{$break}_phase_margin_deg = $&margin"
end

* Lower margin of each booster type
let n_margin = $margin_gnp
if $margin_gnn < n_margin
  let n_margin = $margin_gnn
end
let p_margin = $margin_gpp
if $margin_gpn < p_margin
  let p_margin = $margin_gpn
end
echo "n_phase_margin_deg = $&n_margin"
echo "p_phase_margin_deg = $&p_margin"
.endc
.end
