* Small flat core as Magic extracts it, two boost_n instances with a tail of two fingers and sinks of three
.subckt ota_core SNP SNN VREFN DRIVE_GNP DRIVE_GNN VBN VBP VCN VCP VDDA VSSA
X0 xbnp_tail VBP VDDA VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=1.088p ps=7.08u w=3.2u l=1u pre_layout=0
X1 VDDA VBP xbnp_tail VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=1u pre_layout=0
X2 xbnp_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=2u pre_layout=0
X3 VSSA VBN xbnp_folda VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X4 xbnp_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X5 xbnp_foldb VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X6 VSSA VBN xbnp_foldb VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X7 xbnp_foldb VBN VSSA VSSA
+ sg13_hv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=2u pre_layout=0
X8 xbnp_folda VREFN xbnp_tail xbnp_tail sg13_hv_pmos ad=3.23p pd=19.68u as=1.805p ps=9.88u w=9.5u l=0.5u pre_layout=0
X9 xbnp_foldb SNP xbnp_tail xbnp_tail sg13_hv_pmos ad=3.23p pd=19.68u as=1.805p ps=9.88u w=9.5u l=0.5u pre_layout=0
X10 xbnn_tail VBP VDDA VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=1u pre_layout=0
X11 VDDA VBP xbnn_tail VDDA sg13_hv_pmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=1u pre_layout=0
X12 xbnn_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X13 xbnn_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X14 xbnn_folda VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X15 xbnn_foldb VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X16 xbnn_foldb VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X17 xbnn_foldb VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X18 SNP VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X19 xbpp_tail VBN VSSA VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X20 xbnp_folda xbnp_folda xbnp_folda VSSA sg13_hv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=2u pre_layout=0
X21 DRIVE_GNP VSSA cap_cmim l=9.25u w=9.25u
Cw0 SNP VSSA 1.2e-13
Cw1 xbnp_folda VSSA 1.6e-14
.ends ota_core
