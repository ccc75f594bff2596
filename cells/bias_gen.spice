* Cascode bias generator
.subckt bias_gen IBIAS VBN VBP VCN VCP VREFN VREFP VDDA VSSA

* Input diode
xdin IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1

* PMOS source reference
* 10 uA into W = 3.2 um sets 3.125 uA/um, the density of every PMOS source
xmp VBP IBIAS VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1
xdp VBP VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1

* NMOS sink reference
* 10 uA into W = 0.8 um sets 12.5 uA/um, the density of every NMOS sink
xmn VBN VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1
xdn VBN VBN VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1

* Booster NMOS cascode bias
* A long diode puts VCN near 1.45 V, inside the window of the wide-swing mirrors
xpcn VCN VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1
xdcn VCN VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2.5u ng=1

* Booster PMOS cascode bias
xncp VCP VBN VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1
xdcp VCP VCP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1

* NMOS set point
* A sink replica of twice the unit width runs in triode at the unit current, so its drain tracks
* VDSAT. The rppd drop on top adds the margin that keeps the sinks saturated at ss_3v0_125.
xprefn VREFN VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1
xrrefn VREFN trin VSSA rppd w=0.5u l=87u
xtrin trin VBN VSSA VSSA sg13_hv_nmos w=1.6u l=1u ng=1

* PMOS set point
* The mirror image from VDDA, so VDDA - VREFP tracks the PMOS source VDSAT
xtrip trip VBP VDDA VDDA sg13_hv_pmos w=6.4u l=1u ng=1
xrrefp trip VREFP VSSA rppd w=0.5u l=87u
xnrefp VREFP VBN VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1
.ends bias_gen
