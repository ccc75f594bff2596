* Amplifier of the test case
.subckt main in out vdd vss
xn out in vss vss sg13_hv_nmos w=1u l=1u
.ends main
