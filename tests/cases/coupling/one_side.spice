* ota_core, a coupling on one side only
.subckt ota_core INP INN SNP SNN VSSA
Cw0 INP SNN 2.0e-15
Cw1 INN SNP 2.0e-15
Cw2 INP SNP 0.3e-15
Cw3 INP VSSA 1.0e-15
Cw4 INN VSSA 1.0e-15
.ends ota_core
