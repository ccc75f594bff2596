* Drawn core
* The main OTA with its four boosters, drawn as one cell. Each booster output and the cascode
* gate it drives are separate pins, joined one level up, so that a bench can open the booster
* loop between them. The cascode source nodes are pins too, for the impedance fit and probes.
.subckt ota_core INP INN OUTP OUTN CTRL VBN VBP VCN VCP VREFN VREFP
+ DRIVE_GNP DRIVE_GNN DRIVE_GPP DRIVE_GPN GNP GNN GPP GPN SNP SNN SPP SPN VDDA VSSA

* Main OTA
xota INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA ota_main

* NMOS cascode boosters
xbnp SNP VREFN DRIVE_GNP VBN VBP VCN VCP VDDA VSSA boost_n
xbnn SNN VREFN DRIVE_GNN VBN VBP VCN VCP VDDA VSSA boost_n

* PMOS cascode boosters
xbpp SPP VREFP DRIVE_GPP VBN VBP VCN VCP VDDA VSSA boost_p
xbpn SPN VREFP DRIVE_GPN VBN VBP VCN VCP VDDA VSSA boost_p
.ends ota_core
