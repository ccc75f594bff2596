* PGA with its SAR stand-in and sources

.subckt pga_fixture INP_SRC INN_SRC PHI1_SRC PHI1E_SRC PHI2_SRC RANGE_SRC RANGE16_SRC RSTN_SRC SAR_SRC SARB_SRC VOUTP VOUTN SARP SARN VDDA VDDD IBIAS
+ ibias_fixed=10u

* References
vcmi_src vcmi_src 0 1.0
rcmi vcmi_src VCMI 20
ccmi VCMI 0 20p
vocm_src vocm_src 0 {vdd/2}
rocm vocm_src VOCM 100
cocm VOCM 0 20p
* A bench that ramps IBIAS from outside sets ibias_fixed to zero.
ibias VDDA IBIAS {ibias_fixed}

* Source impedances
rinp INP_SRC VINP 50
rinn INN_SRC VINN 50
rphi1 PHI1_SRC PHI1 100
rphi1e PHI1E_SRC PHI1E 100
rphi2 PHI2_SRC PHI2 100
rrange RANGE_SRC RANGE 100
rrange16 RANGE16_SRC RANGE16 100
rrstn RSTN_SRC RST_N 100
rsar SAR_SRC SARG 100
rsarb SARB_SRC SARGB 100

* PGA
xpga VINP VINN VOUTP VOUTN VCMI VOCM IBIAS PHI1 PHI1E PHI2 RANGE RANGE16 RST_N VDDA VDDD 0 pga

* SAR stand-in
* It tracks in PHI2 and opens 3 ns before PHI2 falls at the pin, the latest edge the port table allows.
xsarswp VOUTP SARP SARG SARGB VDDA 0 tgate wn=20u wp=40u
xsarswn VOUTN SARN SARG SARGB VDDA 0 tgate wn=20u wp=40u
xsarcp SARP 0 cap_cmim w=36.45u l=36.45u
xsarcn SARN 0 cap_cmim w=36.45u l=36.45u
rsartp SARP VOCM 1e12
rsartn SARN VOCM 1e12
.ends pga_fixture
