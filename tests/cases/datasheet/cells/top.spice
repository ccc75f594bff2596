* Top level of the test case
.subckt top in out vdd vss
xcore in mid vdd vss
+ core
xother mid out vdd vss other
.ends top
