* Gain-1 loop gain
.include cells/pga.spice
.param gain4=0
.include benches/include/loop_network.spice

.control
set num_threads=1
op

* Voltage injection
ac dec 20 1k 2g
let forward_v = v(gatep)-v(gaten)
let return_v = v(topn)-v(topp)
let voltage_ratio = -return_v/forward_v
* Current injection
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 20 1k 2g
let current_ratio = (i(vmap)-i(vman))/(i(vzn)-i(vzp))
let loop = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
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
