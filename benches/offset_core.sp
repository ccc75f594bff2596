* Input offset of the core alone
* The open-loop network's servo holds the output at zero, so the input it needs is the offset.
.include benches/include/core_alone_fixture.spice
.param input_ac=0 current_ac=0 servo_limit=0.05
.include benches/include/open_loop_network.spice

.control
set num_threads=1
op
let offset_mv = 1e3*(v(inp)-v(inn))
echo "input_offset_mv = $&offset_mv"
.endc
.end
