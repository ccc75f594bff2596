* lipfold-pga top level
.subckt pga VINP VINN VOUTP VOUTN VCMI VOCM IBIAS PHI1 PHI1E PHI2 RANGE RST_N VDDA VDDD VSSA

* Phase logic
xctrl PHI1 PHI1E PHI2 RANGE RST_N logic_sample logic_early logic_amplify logic_g1 logic_g4 logic_preset VDDD VSSA pga_ctrl

* Switch drivers
* SPICE names are case blind, so the logic nets carry a prefix to stay apart from the switch lines.
xlss logic_sample S1 S1B VDDD VDDA VSSA level_shift
xlse logic_early S1E S1EB VDDD VDDA VSSA level_shift
xlsa logic_amplify S2 S2B VDDD VDDA VSSA level_shift
xls1 logic_g1 S2G1 S2G1B VDDD VDDA VSSA level_shift
xls4 logic_g4 S2G4 S2G4B VDDD VDDA VSSA level_shift
xlsp logic_preset PRESET PRESETB VDDD VDDA VSSA level_shift

* Capacitor array
* BP1 and BN1 are the gain-4 shorted bottom plates, joined to nothing else.
* The P-side top plate feeds the OTA's inverting input, so C0 closes a negative loop to VOUTP.
xarray VINP VINN TOPP TOPN BP1 BN1 VOUTP VOUTN VCMI S1 S1B S1E S2 S2B S2G1 S2G1B S2G4 S2G4B VDDA VSSA sc_array

* Core
xbias IBIAS VBN VBP VCN VCP VREFN VREFP VDDA VSSA bias_gen

* OTA with its boosters
* Each booster output joins the cascode gate it drives here, one net on both pins.
xcore TOPN TOPP VOUTP VOUTN CTRL VBN VBP VCN VCP VREFN VREFP GNP GNN GPP GPN GNP GNN GPP GPN
+ SNP SNN SPP SPN VDDA VSSA ota_core

* Common-mode feedback
xcmfb VOUTP VOUTN CTRL VOCM VBN S1 S1B S2 S2B PRESET PRESETB VDDA VSSA cmfb_sc

* Wire loads
* Estimated from the floorplan, routed lengths of 30 to 200 um at about 0.1 fF/um with neighbours
xwtp TOPP VSSA cparasitic c=20f
xwtn TOPN VSSA cparasitic c=20f
xwop VOUTP VSSA cparasitic c=40f
xwon VOUTN VSSA cparasitic c=40f

* Booster joins
* Each booster output meets the cascode gate it drives outside the drawn core, across about
* 50 um of Metal5 between their pins.
xwgnp GNP VSSA cparasitic c=5f
xwgnn GNN VSSA cparasitic c=5f
xwgpp GPP VSSA cparasitic c=5f
xwgpn GPN VSSA cparasitic c=5f

* Wire loads of the control and switch lines
xwctl CTRL VSSA cparasitic c=10f
xws1 S1 VSSA cparasitic c=30f
xws1b S1B VSSA cparasitic c=30f
xws1e S1E VSSA cparasitic c=20f
xws2 S2 VSSA cparasitic c=30f
xws2b S2B VSSA cparasitic c=30f
.ends pga
