* Core alone with its gain-1 load
* The bias comes from ideal currents into diode-connected devices and ideal references at the
* set points, so that no other block of the PGA is in the bench.
.subckt core_fixture INP INN OUTP OUTN CTRL SPP SPN IBIAS VDDA VSSA

* Bias fixture
* Each diode runs at the current density of the devices it biases, as in bias_gen. The booster
* references sit 0.6 V from their rails, where bias_gen holds the sink and source VDS.
xinput IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1
xdiodebp VBP VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1
ibp VBP VSSA 10u
xdiodebn VBN VBN VSSA VSSA sg13_hv_nmos w=6.4u l=2u ng=4
ibn VDDA VBN 40u
xdiodecp VCP VCP VDDA VDDA sg13_hv_pmos w=1.5u l=2.5u ng=1
icp VCP VSSA 10u
xdiodecn VCN VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2.5u ng=1
icn VDDA VCN 10u
vrefn VREFN VSSA 0.6
vrefp VDDA VREFP 0.6

* Core
* Each booster output joins the cascode gate it drives here, as in the top level.
xcore INP INN OUTP OUTN CTRL VBN VBP VCN VCP VREFN VREFP GNP GNN GPP GPN GNP GNN GPP GPN
+ SNP SNN SPP SPN VDDA VSSA ota_core

* Booster joins
* Each booster output meets the cascode gate it drives outside the drawn core, as in the top
* level, across about 50 um of Metal5 between their pins.
xwgnp GNP VSSA cparasitic c=5f
xwgnn GNN VSSA cparasitic c=5f
xwgpp GPP VSSA cparasitic c=5f
xwgpn GPN VSSA cparasitic c=5f

* Output wire loads as in the top level
xwop OUTP VSSA cparasitic c=40f
xwon OUTN VSSA cparasitic c=40f

* SAR stand-in capacitors
xsarp OUTP VSSA cap_cmim w=36.45u l=36.45u
xsarn OUTN VSSA cap_cmim w=36.45u l=36.45u

* CMFB sense capacitors to the servo-held control node
xcsp OUTP CTRL cap_cmim w=10u l=10u
xcsn OUTN CTRL cap_cmim w=10u l=10u

* Gain-1 feedback array with its input parasitic
* The whole 4.0 pF in series with 0.3 pF, as the outputs see it in PHI2 at gain 1
xfbp OUTP fbp cap_cmim w=51.54u l=51.54u
xfbn OUTN fbn cap_cmim w=51.54u l=51.54u
xcpp fbp VSSA cap_cmim w=14.1u l=14.1u
xcpn fbn VSSA cap_cmim w=14.1u l=14.1u
rtfp fbp VSSA 1e12
rtfn fbn VSSA 1e12
.ends core_fixture
