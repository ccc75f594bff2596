* transmission gate

.subckt tgate A B EN ENB VDDA VSSA wn=10u wp=30u

* finger count
* Split each device into fingers of at most 10 um, the widest finger the kit models cover.
.param fingers_n={max(1, ceil(wn/10e-6 - 0.001))}
.param fingers_p={max(1, ceil(wp/10e-6 - 0.001))}

* switch pair
* Keep L at 0.6 um NMOS and 0.5 um PMOS, the shortest the thick oxide allows for a 3.6 V gate swing.
* The default 1 to 3 width ratio keeps the worst resistance near mid-rail instead of at the top.
XN A EN B VSSA sg13_hv_nmos w={wn} l=0.6u ng={fingers_n}
XP A ENB B VDDA sg13_hv_pmos w={wp} l=0.5u ng={fingers_p}

.ends tgate
