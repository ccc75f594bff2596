* Gain-4 settling
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/settle_g4_stimulus.spice
.include benches/include/settle_g4_run.spice
.end
