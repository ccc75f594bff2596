* switched-capacitor array

.subckt sc_array VINP VINN TOPP TOPN BP1 BN1 BPB BNB OUTP OUTN VCMI S1 S1B S1E S2 S2B S2G1 S2G1B S2G4 S2G4B
+ S2FB S2FBB S2SB S2SBB SAZ SNH SNHB SRO SROB VDDA VSSA
* BP1 and BN1 (group C, shorted at gains 4 and 16) and BPB and BNB (group B, shorted at gain 16)
* are pins only so that a bench holding the switches can give them a DC level. The top level
* leaves them unconnected.

* unit capacitors P side
* Each unit is 12.86 um square, 250 fF with the kit's area and perimeter terms.
* Group A is BP0, group B is BPB and group C is BP1.
XA0P TOPP BP0 cap_cmim w=12.86u l=12.86u mm_ok=1
XB0P TOPP BPB cap_cmim w=12.86u l=12.86u mm_ok=1
XB1P TOPP BPB cap_cmim w=12.86u l=12.86u mm_ok=1
XB2P TOPP BPB cap_cmim w=12.86u l=12.86u mm_ok=1
XC0P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC1P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC2P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC3P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC4P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC5P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC6P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC7P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC8P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC9P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC10P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC11P TOPP BP1 cap_cmim w=12.86u l=12.86u mm_ok=1

* unit capacitors N side
* Same units, with group A on BN0, group B on BNB and group C on BN1.
XA0N TOPN BN0 cap_cmim w=12.86u l=12.86u mm_ok=1
XB0N TOPN BNB cap_cmim w=12.86u l=12.86u mm_ok=1
XB1N TOPN BNB cap_cmim w=12.86u l=12.86u mm_ok=1
XB2N TOPN BNB cap_cmim w=12.86u l=12.86u mm_ok=1
XC0N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC1N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC2N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC3N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC4N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC5N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC6N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC7N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC8N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC9N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC10N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1
XC11N TOPN BN1 cap_cmim w=12.86u l=12.86u mm_ok=1

* top plate sampling
* Use NMOS only, since a PMOS never conducts at VCMI, and keep 5 um so each drain adds under 4 fF to the input node.
XTP TOPP S1E VCMI VSSA sg13_hv_nmos w=5u l=0.6u ng=1
XTN TOPN S1E VCMI VSSA sg13_hv_nmos w=5u l=0.6u ng=1

* bottom plate sampling
* Widths follow the capacitance, 2.19/6.25 um a unit, so every group tracks with one time constant, under 1 ns at ss.
XS0P VINP BP0 S1 S1B VDDA VSSA tgate wn=2.19u wp=6.25u
XSBP VINP BPB S1 S1B VDDA VSSA tgate wn=6.56u wp=18.75u
XS1P VINP BP1 S1 S1B VDDA VSSA tgate wn=26.25u wp=75u
XS0N VINN BN0 S1 S1B VDDA VSSA tgate wn=2.19u wp=6.25u
XSBN VINN BNB S1 S1B VDDA VSSA tgate wn=6.56u wp=18.75u
XS1N VINN BN1 S1 S1B VDDA VSSA tgate wn=26.25u wp=75u

* flip to output
* The flip switches of a side give about 110 ohm in parallel at ss 3.0 V 125 C over VOCM +/- 0.55 V at gain 1.
* Wider switches lower that pole but load the outputs with their junctions, which cost more crossover than the pole costs phase.
* Widths follow the capacitance, 4.38/10.63 um a unit, so the groups keep one time constant.
XF0P BP0 OUTP S2 S2B VDDA VSSA tgate wn=4.38u wp=10.63u
XFBP BPB OUTP S2FB S2FBB VDDA VSSA tgate wn=13.13u wp=31.88u
XF1P BP1 OUTP S2G1 S2G1B VDDA VSSA tgate wn=50u wp=125u
XF0N BN0 OUTN S2 S2B VDDA VSSA tgate wn=4.38u wp=10.63u
XFBN BNB OUTN S2FB S2FBB VDDA VSSA tgate wn=13.13u wp=31.88u
XF1N BN1 OUTN S2G1 S2G1B VDDA VSSA tgate wn=50u wp=125u

* group C bottom plate short, gains 4 and 16
* The node sits near VOCM with no differential swing, so 240 ohm at ss keeps its time constant under 0.4 ns.
XG4 BP1 BN1 S2G4 S2G4B VDDA VSSA tgate wn=37.5u wp=75u

* group B bottom plate short, gain 16
* About 3.2 kohm at ss puts 1.2 ns on B's 0.375 pF series path, far above the 4 to 5 MHz gain-16 crossover.
* Its junctions ride on the outputs through B's flip at gains 1 and 4, so it stays small.
XSB BPB BNB S2SB S2SBB VDDA VSSA tgate wn=1.5u wp=3u

* autozero, gain-16 PHI1
* TOPP feeds the OTA's inverting input, so TOPP to OUTP is the negative loop.
* NMOS only, since both sides sit near VCMI. 10 um gives about 550 ohm at ss 125 C, which puts the pole
* with the 4.3 pF top plate near 68 MHz, three times the autozero crossover. Wider switches load
* the outputs enough to push pz_p_zero_g1 past 2.5 at ff_3v6_m40. The two-finger device's shared
* drain, the lighter junction, faces the output, whose budget is the tighter.
XAZP OUTP SAZ TOPP VSSA sg13_hv_nmos w=10u l=0.6u ng=2
XAZN OUTN SAZ TOPN VSSA sg13_hv_nmos w=10u l=0.6u ng=2

* output reset
* About 700 ohm at ss equalises the outputs well within PHI1. At gains 1 and 4 it is the inverse of
* PHI2, so the outputs stay shorted through the gap before PHI2. At gain 16 it closes on the fall
* of PHI1, after the autozero switches have opened, and holds the outputs until PHI2.
XRO OUTP OUTN SRO SROB VDDA VSSA tgate wn=10u wp=30u

* noise hold, gain-16 PHI1
* 3.5 pF across the outputs limits the bandwidth of the autozero loop, and so the noise that the
* offset sample holds. 48.25 um square gives 3.50 pF with the kit's area and perimeter terms.
* NMOS only, since the outputs sit near VCMI in that phase. 12 um gives about 450 ohm at ss 125 C
* and 230 ohm at tt, the most that keeps pz_p_zero_g1 within 2.5 at ff_3v6_m40, and the shared
* drain faces the output.
XNHP OUTP SNH holdp VSSA sg13_hv_nmos w=12u l=0.6u ng=2
XNHN OUTN SNH holdn VSSA sg13_hv_nmos w=12u l=0.6u ng=2
XCH holdp holdn cap_cmim w=48.25u l=48.25u

* noise hold reset
* Outside the gain-16 PHI1 both plates of the hold capacitor sit at VCMI, so it joins the outputs
* with no charge of its own and its switches stay off. 1 um suffices for a plate that nothing moves.
XNRP holdp SNHB VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1
XNRN holdn SNHB VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1

.ends sc_array
