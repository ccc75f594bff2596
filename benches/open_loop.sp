* Open-loop gain
* Reads node voltages only, so it runs on schematic and extracted cells alike.
.include cells/pga.spice
.include benches/include/core_fixture.spice
.param input_ac=0.5 current_ac=0 servo_limit=10
.include benches/include/open_loop_network.spice
.include benches/include/gain_points.spice

* Least gain within +/-1 V
.control
let inner = gains[1,7]
let inner_least = vecmin(inner)
echo "a0_1v_min_db = $&inner_least"
.endc
.end
