* Gain-4 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.param range_level=1 input_step=0.5
.include benches/include/step_stimulus.spice

.save v(voutp) v(voutn)

.control
set num_threads=1
tran 0.1n 2595n 0 0.5n
let output = v(voutp)-v(voutn)
wrdata settle.txt output
echo "simulated = 1"
.endc
.end
