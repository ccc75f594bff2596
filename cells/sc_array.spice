* switched-capacitor array

.subckt sc_array VINP VINN TOPP TOPN BP1 BN1 OUTP OUTN VCMI S1 S1B S1E S2 S2B S2G1 S2G1B S2G4 S2G4B VDDA VSSA
* BP1 and BN1, the bottom plates that gain 4 shorts, are pins only so that a bench holding the
* switches can give them a DC level. The top level leaves them unconnected.

* unit capacitors P side
* Each unit is 25.75 um square for 1.00 pF, and C1 to C3 share the bottom node BP1.
* Units of 1.00 pF rather than 0.80 pF bring the gain-4 noise at 125 C with cap bcs under 0.35 mV rms.
XC0P TOPP BP0 cap_cmim w=25.75u l=25.75u mm_ok=1
XC1P TOPP BP1 cap_cmim w=25.75u l=25.75u mm_ok=1
XC2P TOPP BP1 cap_cmim w=25.75u l=25.75u mm_ok=1
XC3P TOPP BP1 cap_cmim w=25.75u l=25.75u mm_ok=1

* unit capacitors N side
* Same 1.00 pF units, with C1 to C3 on the bottom node BN1.
XC0N TOPN BN0 cap_cmim w=25.75u l=25.75u mm_ok=1
XC1N TOPN BN1 cap_cmim w=25.75u l=25.75u mm_ok=1
XC2N TOPN BN1 cap_cmim w=25.75u l=25.75u mm_ok=1
XC3N TOPN BN1 cap_cmim w=25.75u l=25.75u mm_ok=1

* top plate sampling
* Use NMOS only, since a PMOS never conducts at VCMI, and keep 5 um so each drain adds under 4 fF to the input node.
XTP TOPP S1E VCMI VSSA sg13_hv_nmos w=5u l=0.6u ng=1
XTN TOPN S1E VCMI VSSA sg13_hv_nmos w=5u l=0.6u ng=1

* bottom plate sampling
* Widths follow the capacitance so every unit tracks with one time constant, under 1 ns at ss.
XS0P VINP BP0 S1 S1B VDDA VSSA tgate wn=8.75u wp=25u
XS1P VINP BP1 S1 S1B VDDA VSSA tgate wn=26.25u wp=75u
XS0N VINN BN0 S1 S1B VDDA VSSA tgate wn=8.75u wp=25u
XS1N VINN BN1 S1 S1B VDDA VSSA tgate wn=26.25u wp=75u

* flip to output
* The two flip switches of a side give about 110 ohm in parallel at ss 3.0 V 125 C over VOCM +/- 0.55 V.
* Wider switches lower that pole but load the outputs with their junctions, which cost more crossover than the pole costs phase.
* Widths follow the capacitance so C0 and C1 to C3 keep one time constant.
XF0P BP0 OUTP S2 S2B VDDA VSSA tgate wn=17.5u wp=42.5u
XF1P BP1 OUTP S2G1 S2G1B VDDA VSSA tgate wn=50u wp=125u
XF0N BN0 OUTN S2 S2B VDDA VSSA tgate wn=17.5u wp=42.5u
XF1N BN1 OUTN S2G1 S2G1B VDDA VSSA tgate wn=50u wp=125u

* gain-4 bottom plate short
* The node sits near VOCM with no differential swing, so 240 ohm at ss keeps its time constant under 0.4 ns.
XG4 BP1 BN1 S2G4 S2G4B VDDA VSSA tgate wn=37.5u wp=75u

* output reset
* About 700 ohm at ss equalises the outputs well within PHI1. It is driven by the inverse of PHI2,
* so the outputs stay shorted through the gap before PHI2. Opened with PHI1, the OTA ran open loop
* in that gap on the kick that the bottom-plate switches give the floating array.
XRO OUTP OUTN S2B S2 VDDA VSSA tgate wn=10u wp=30u

.ends sc_array
