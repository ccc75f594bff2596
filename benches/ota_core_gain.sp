* Open-loop gain of the core alone
* The method of the open-loop gain bench, on the core alone with a bias fixture of ideal
* currents and kit devices. It reads node voltages only, so it runs on schematic and extracted
* cells alike.
.include benches/include/core_alone_fixture.spice
.param input_ac=0.5 current_ac=0 servo_limit=0.05
.include benches/include/open_loop_network.spice
.include benches/include/gain_points.spice
.end
