* lipfold-pga top level
.subckt pga VINP VINN VOUTP VOUTN VCMI VOCM IBIAS PHI1 PHI1E PHI2 RANGE RANGE16 RST_N VDDA VDDD VSSA

* Phase logic
xctrl PHI1 PHI1E PHI2 RANGE RANGE16 RST_N logic_sample logic_early logic_amplify logic_g1 logic_g4
+ logic_flip_b logic_short_b logic_autozero logic_hold logic_select logic_reset logic_preset VDDD VSSA pga_ctrl

* Switch drivers
* SPICE names are case blind, so the logic nets carry a prefix to stay apart from the switch lines.
xlss logic_sample S1 S1B VDDD VDDA VSSA level_shift
xlse logic_early S1E S1EB VDDD VDDA VSSA level_shift
xlsa logic_amplify S2 S2B VDDD VDDA VSSA level_shift
xls1 logic_g1 S2G1 S2G1B VDDD VDDA VSSA level_shift
xls4 logic_g4 S2G4 S2G4B VDDD VDDA VSSA level_shift
xlsp logic_preset PRESET PRESETB VDDD VDDA VSSA level_shift
xlsfb logic_flip_b S2FB S2FBB VDDD VDDA VSSA level_shift
xlssb logic_short_b S2SB S2SBB VDDD VDDA VSSA level_shift
xlsaz logic_autozero SAZ SAZB VDDD VDDA VSSA level_shift
xlsnh logic_hold SNH SNHB VDDD VDDA VSSA level_shift
xlscm logic_select SCM SCMB VDDD VDDA VSSA level_shift
xlsro logic_reset SRO SROB VDDD VDDA VSSA level_shift

* Capacitor array
* BP1, BN1, BPB and BNB are the shorted bottom plates of groups C and B, joined to nothing else.
* The P-side top plate feeds the OTA's inverting input, so group A closes a negative loop to VOUTP.
xarray VINP VINN TOPP TOPN BP1 BN1 BPB BNB VOUTP VOUTN VCMI S1 S1B S1E S2 S2B S2G1 S2G1B S2G4 S2G4B
+ S2FB S2FBB S2SB S2SBB SAZ SNH SNHB SRO SROB VDDA VSSA sc_array

* Core
xbias IBIAS VBN VBP VCN VCP VREFN VREFP VDDA VSSA bias_gen

* OTA with its boosters
* Each booster output joins the cascode gate it drives here, one net on both pins.
xcore TOPN TOPP VOUTP VOUTN CTRL VBN VBP VCN VCP VREFN VREFP GNP GNN GPP GPN GNP GNN GPP GPN
+ SNP SNN SPP SPN VDDA VSSA ota_core

* Common-mode feedback
xcmfb VOUTP VOUTN CTRL VOCM VCMI VBN S1 S1B S2 S2B SCM SCMB PRESET PRESETB VDDA VSSA cmfb_sc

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

* Gain-16 wire loads of the top plates and outputs
* Sixteen 12.86 um units in a 4 by 4 block join their top plates over about 165 um more than four
* 25.75 um units did, and each autozero switch sits at the block's edge about 30 um from its plate.
* Each output reaches its autozero switch, noise-hold switch and second CMFB pair over about 80 um.
* The design notes give the whole gain-16 budget, junctions included.
xwtp16 TOPP VSSA cparasitic c=20f
xwtn16 TOPN VSSA cparasitic c=20f
xwop16 VOUTP VSSA cparasitic c=8f
xwon16 VOUTN VSSA cparasitic c=8f

* Gain-16 switch lines
* Each new line runs about 150 um to its switches, 15 fF, and group B's flip line twice that,
* like S2, since it crosses the array.
xws2fb S2FB VSSA cparasitic c=30f
xws2fbb S2FBB VSSA cparasitic c=30f
xws2sb S2SB VSSA cparasitic c=15f
xws2sbb S2SBB VSSA cparasitic c=15f
xwsaz SAZ VSSA cparasitic c=15f
xwsnh SNH VSSA cparasitic c=15f
xwsnhb SNHB VSSA cparasitic c=15f
xwscm SCM VSSA cparasitic c=15f
xwscmb SCMB VSSA cparasitic c=15f
xwsro SRO VSSA cparasitic c=15f
xwsrob SROB VSSA cparasitic c=15f
.ends pga
