* Core with its gain-1 load
.subckt core_fixture INP INN OUTP OUTN CTRL SPP SPN IBIAS VDDA VSSA

* Core and load
xbias IBIAS VBN VBP VCN VCP VREFN VREFP VDDA VSSA bias_gen
xcore INP INN OUTP OUTN CTRL SPP SPN VBN VBP VCN VCP VREFN VREFP VDDA VSSA loaded_core
.ends core_fixture

.include core_load.spice
