* ota_core, a small extraction with a known worst pair
.subckt ota_core INP INN OUTP OUTN SNP SNN VDDA VSSA
X0 SNN INP xota_tail VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=13.3u l=0.5u
X1 SNP INN xota_tail VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=13.3u l=0.5u
Cw0 INP SNN 2.0e-15
Cw1 INN SNP 2.1e-15
Cw2 INP VSSA 1.0e-15
Cw3 INN VSSA 1.3e-15
Cw4 INN OUTP 0.05f
Cw5 INP OUTN 1e-17
Cw6 INN INP 5e-15
Cw7 VSSA INN 2e-16
Cw8 INP xota_tail 10e-15
Cw9 INN xota_tail 10.9e-15
Cw10 OUTP VDDA 3e-15
.ends ota_core
