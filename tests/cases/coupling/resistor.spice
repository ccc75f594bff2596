* ota_core, an extraction with resistance
.subckt ota_core INP INN SNP SNN VSSA
Cw0 INP SNN 2.0e-15
Cw1 INN SNP 2.0e-15
R0 INP INP__1 12.5
.ends ota_core
