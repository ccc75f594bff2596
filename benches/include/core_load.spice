* Core loads for the fixtures
.subckt core_load OUTP OUTN CTRL VSSA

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
.ends core_load

* Drawn core with its joins and load
.subckt loaded_core INP INN OUTP OUTN CTRL SPP SPN VBN VBP VCN VCP VREFN VREFP VDDA VSSA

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

* Load
xload OUTP OUTN CTRL VSSA core_load
.ends loaded_core
