* Core alone with its gain-1 load
* The bias comes from ideal currents into diode-connected devices and ideal references at the
* set points, so that no other block of the PGA is in the bench.
.subckt core_fixture INP INN OUTP OUTN CTRL SPP SPN IBIAS VDDA VSSA

* Bias fixture
* Each diode runs at the current density of the devices it biases, as in bias_gen. The booster
* references sit 0.6 V from their rails, where bias_gen holds the sink and source VDS.
xinput IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=0.8u l=1u ng=1
xdiodebp VBP VBP VDDA VDDA sg13_hv_pmos w=3.2u l=1u ng=1
ibp VBP VSSA 10u
xdiodebn VBN VBN VSSA VSSA sg13_hv_nmos w=6.4u l=2u ng=4
ibn VDDA VBN 40u
xdiodecp VCP VCP VDDA VDDA sg13_hv_pmos w=1.5u l=2.5u ng=1
icp VCP VSSA 10u
xdiodecn VCN VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2.5u ng=1
icn VDDA VCN 10u
vrefn VREFN VSSA 0.6
vrefp VDDA VREFP 0.6

* Core and load
xcore INP INN OUTP OUTN CTRL SPP SPN VBN VBP VCN VCP VREFN VREFP VDDA VSSA loaded_core
.ends core_fixture

.include core_load.spice
