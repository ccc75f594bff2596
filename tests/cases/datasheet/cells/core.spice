* Drawn core of the test case
.subckt core in out vdd vss
xmain in out vdd vss main
.ends core
