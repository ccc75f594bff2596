* ota_core, a capacitor line cut short
.subckt ota_core INP INN SNP SNN VSSA
Cw0 INP SNN 2.0e-15
Cw1 INN SNP
Cw2 INP VSSA 1.0e-15
.ends ota_core
