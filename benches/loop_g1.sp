* Gain-1 loop gain
.include cells/pga.spice
.param gain4=0 gain16=0 sample=0
.include benches/include/loop_network.spice

.control

* Crossover and margin
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0
meas ac phase_deg find loop_phase when loop_db=0
let margin = 180+phase_deg
let crossover_mhz = crossover_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
