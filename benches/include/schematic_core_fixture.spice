* Core with its gain-1 load, schematic cells
* The same subcircuit as core_fixture, with ota_main and the four boosters in place of ota_core.
* Device probes need these schematic cells, because extraction renumbers every MOS inside a drawn
* cell, so a bench that reads them includes this file in place of core_fixture.
.subckt core_fixture INP INN OUTP OUTN CTRL SPP SPN IBIAS VDDA VSSA

* Core
xbias IBIAS VBN VBP VCN VCP VREFN VREFP VDDA VSSA bias_gen
xota INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA ota_main
xbnp SNP VREFN GNP VBN VBP VCN VCP VDDA VSSA boost_n
xbnn SNN VREFN GNN VBN VBP VCN VCP VDDA VSSA boost_n
xbpp SPP VREFP GPP VBN VBP VCN VCP VDDA VSSA boost_p
xbpn SPN VREFP GPN VBN VBP VCN VCP VDDA VSSA boost_p

* Wire loads as in the top level
xwsnp SNP VSSA cparasitic c=10f
xwsnn SNN VSSA cparasitic c=10f
xwgnp GNP VSSA cparasitic c=8f
xwgnn GNN VSSA cparasitic c=8f
xwspp SPP VSSA cparasitic c=10f
xwspn SPN VSSA cparasitic c=10f
xwgpp GPP VSSA cparasitic c=8f
xwgpn GPN VSSA cparasitic c=8f

* Load
xload OUTP OUTN CTRL VSSA core_load
.ends core_fixture

.include core_load.spice
