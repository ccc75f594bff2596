* ota_core, a capacitance that is not a number
.subckt ota_core INP INN SNP SNN VSSA
Cw0 INP SNN 2.0e-15
Cw1 INN SNP 2.O
.ends ota_core
