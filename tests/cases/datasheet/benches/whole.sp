* Whole circuit through the top level
.include cells/top.spice
xdut in out vdd 0 top
.end
