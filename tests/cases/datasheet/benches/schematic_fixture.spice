* Schematic cells with their load, for device probes
.subckt fixture in out vdd vss
xmain in out vdd vss main
xload out vss vdd vss other
.ends fixture
