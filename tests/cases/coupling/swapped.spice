* ota_core, a small extraction with P and N swapped
.subckt ota_core INN INP OUTN OUTP SNN SNP VDDA VSSA
X0 SNP INN xota_tail VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=13.3u l=0.5u
X1 SNN INP xota_tail VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=13.3u l=0.5u
Cw0 INN SNP 2.0e-15
Cw1 INP SNN 2.1e-15
Cw2 INN VSSA 1.0e-15
Cw3 INP VSSA 1.3e-15
Cw4 INP OUTN 0.05f
Cw5 INN OUTP 1e-17
Cw6 INP INN 5e-15
Cw7 VSSA INP 2e-16
Cw8 INN xota_tail 10e-15
Cw9 INP xota_tail 10.9e-15
Cw10 OUTN VDDA 3e-15
.ends ota_core
