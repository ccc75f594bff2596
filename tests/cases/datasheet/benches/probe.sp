* Device probes on the schematic cells
* The top level is included but never instanced, as a bench with probes does.
.include cells/top.spice
.include benches/schematic_fixture.spice
xdut in out vdd 0 fixture
.end
