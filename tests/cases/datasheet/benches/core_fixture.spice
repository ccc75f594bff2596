* Drawn core with its load
.subckt fixture in out vdd vss
xcore in out vdd vss core
xload out vss vdd vss other
.ends fixture
