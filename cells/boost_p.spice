* Booster for the PMOS cascodes
.subckt boost_p IN REF OUT VBN VBP VCN VCP VDDA VSSA

* Tail
* 40 uA at the NMOS sink density
xtail tail VBN VSSA VSSA sg13_hv_nmos w=6.4u l=2u ng=4

* Input pair
* IN drives the output side, so the booster inverts from IN to OUT as the cascode loop needs.
* gm/ID near 10 at 20 uA
xinref folda REF tail VSSA sg13_hv_nmos w=6u l=0.5u ng=1
xinsig foldb IN tail VSSA sg13_hv_nmos w=6u l=0.5u ng=1

* Folded sources
* 40 uA each at the PMOS source density
xsrca folda VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4
xsrcb foldb VBP VDDA VDDA sg13_hv_pmos w=12.8u l=1u ng=4

* PMOS cascodes
xcasa mirror VCP folda VDDA sg13_hv_pmos w=12.8u l=0.5u ng=2
xcasb OUT VCP foldb VDDA sg13_hv_pmos w=12.8u l=0.5u ng=2

* Cascoded NMOS mirror
xbota bota mirror VSSA VSSA sg13_hv_nmos w=1.6u l=1u ng=1
xbotb botb mirror VSSA VSSA sg13_hv_nmos w=1.6u l=1u ng=1
xmcasa mirror VCN bota VSSA sg13_hv_nmos w=4u l=0.5u ng=1
xmcasb OUT VCN botb VSSA sg13_hv_nmos w=4u l=0.5u ng=1

* Placement capacitor
* 0.13 pF over the 35 fF of drawn wiring on the output and the cascode gate, with 5 fF for the
* join, keeps the zero above 1.5 crossovers at ss_bcs_3v0_125.
xcomp OUT VSSA cap_cmim w=9.0u l=9.0u
.ends boost_p
