* ota_main, not the core
.subckt ota_main INP INN SNP SNN VSSA
Cw0 INP SNN 2.0e-15
Cw1 INN SNP 2.0e-15
.ends ota_main
