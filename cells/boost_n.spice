* Booster for the NMOS cascodes
.subckt boost_n IN REF OUT VBN VBP VCN VCP VDDA VSSA

* Tail
* 40 uA at the PMOS source density
xtail tail VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4

* Input pair
* IN drives the output side, so the booster inverts from IN to OUT as the cascode loop needs.
* gm/ID near 12 at 20 uA gives 0.24 mS.
xinref folda REF tail tail sg13_hv_pmos w=19u l=0.5u ng=2
xinsig foldb IN tail tail sg13_hv_pmos w=19u l=0.5u ng=2

* Folded sinks
* 50 uA each, 20 uA from the pair and 30 uA for the cascode branch. The branch had 20 uA until
* the drawn core's wiring on the folding and mirror nodes took 2 degrees of booster margin at
* ff_3v6_m40. More current in the same cascode and mirror devices moves those poles out.
xsinka folda VBN VSSA VSSA sg13_hv_nmos w=8u l=2u ng=5
xsinkb foldb VBN VSSA VSSA sg13_hv_nmos w=8u l=2u ng=5

* NMOS cascodes
xcasa mirror VCN folda VSSA sg13_hv_nmos w=4u l=0.5u ng=1
xcasb OUT VCN foldb VSSA sg13_hv_nmos w=4u l=0.5u ng=1

* Cascoded PMOS mirror
* Wide-swing form, the mirror gate taken from the reference cascode drain
xtopa topa mirror VDDA VDDA sg13_hv_pmos w=6.4u l=1u ng=1
xtopb topb mirror VDDA VDDA sg13_hv_pmos w=6.4u l=1u ng=1
xmcasa mirror VCP topa VDDA sg13_hv_pmos w=12.8u l=0.5u ng=2
xmcasb OUT VCP topb VDDA sg13_hv_pmos w=12.8u l=0.5u ng=2

* Placement capacitor
* Sets the booster unity-gain frequency that places the doublet for settling
* 0.135 pF over the 29 fF of drawn wiring on the output and the cascode gate, with 5 fF for the
* join between them, keeps the zero near twice the crossover.
xcomp OUT VSSA cap_cmim w=9.25u l=9.25u
.ends boost_n
