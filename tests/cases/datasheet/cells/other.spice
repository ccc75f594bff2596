* Other block of the test case
.subckt other a b vdd vss
xc a b cap_cmim w=10u l=10u
.ends other
