* Gain-16 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/settle_g16_stimulus.spice
.include benches/include/settle_g16_run.spice
.end
