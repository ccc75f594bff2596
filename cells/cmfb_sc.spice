* Switched-capacitor CMFB
.subckt cmfb_sc OUTP OUTN CTRL VOCM VCMI VBN S1 S1B S2 S2B SCM SCMB PRESET PRESETB VDDA VSSA
* Pair 1 senses toward VOCM and is on duty while SCMB is high, at gains 1 and 4 throughout and in
* the gain-16 PHI2. Pair 2 senses toward VCMI and is on duty while SCM is high, in the gain-16 PHI1.
* Off duty, a pair is cut off at both plates and shares charge with its own refresh pair.

* Sense capacitors, pair 1
* 0.15 pF each, large against the 4 um sink gates on CTRL so the sensing keeps most of the loop gain
xcsp sense1p_out sense1p_ctl cap_cmim w=10u l=10u
xcsn sense1n_out sense1n_ctl cap_cmim w=10u l=10u

* Plate switches, pair 1
* 1/2 um and 2 um keep the series resistance near 6 kohm at ss, a pole near 180 MHz with 0.15 pF,
* and add under 2 fF to each output, which the gain-1 crossover needs.
xd1p sense1p_out OUTP SCMB SCM VDDA VSSA tgate wn=1u wp=2u
xd1n sense1n_out OUTN SCMB SCM VDDA VSSA tgate wn=1u wp=2u
xc1p sense1p_ctl SCMB CTRL VSSA sg13_hv_nmos w=2u l=0.6u ng=1
xc1n sense1n_ctl SCMB CTRL VSSA sg13_hv_nmos w=2u l=0.6u ng=1

* Sense capacitors, pair 2
* Same size as pair 1, so the loop keeps its gain in either state
xcs2p sense2p_out sense2p_ctl cap_cmim w=10u l=10u
xcs2n sense2n_out sense2n_ctl cap_cmim w=10u l=10u

* Plate switches, pair 2
* Same as pair 1
xd2p sense2p_out OUTP SCM SCMB VDDA VSSA tgate wn=1u wp=2u
xd2n sense2n_out OUTN SCM SCMB VDDA VSSA tgate wn=1u wp=2u
xc2p sense2p_ctl SCM CTRL VSSA sg13_hv_nmos w=2u l=0.6u ng=1
xc2n sense2n_ctl SCM CTRL VSSA sg13_hv_nmos w=2u l=0.6u ng=1

* Refresh capacitors, pair 1
* Charged to VOCM - VBN during PHI2 and shared with pair 1 during PHI1. At gains 1 and 4 the
* outputs are shorted then, so the charge sharing never disturbs an amplify phase.
xcrp refp_out refp_ctl cap_cmim w=7u l=7u
xcrn refn_out refn_ctl cap_cmim w=7u l=7u

* Refresh pair 1 in PHI2
xrfp refp_out VOCM S2 S2B VDDA VSSA tgate wn=1u wp=2u
xrfn refn_out VOCM S2 S2B VDDA VSSA tgate wn=1u wp=2u
xrbp refp_ctl S2 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xrbn refn_ctl S2 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Share pair 1 in PHI1
xshp refp_out sense1p_out S1 S1B VDDA VSSA tgate wn=1u wp=2u
xshn refn_out sense1n_out S1 S1B VDDA VSSA tgate wn=1u wp=2u
xscp refp_ctl S1 sense1p_ctl VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xscn refn_ctl S1 sense1n_ctl VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Refresh capacitors, pair 2
* Charged to VCMI - VBN during PHI1 and shared with pair 2 during PHI2, at every range, so pair 2
* holds its target while it waits at gains 1 and 4.
xcr2p ref2p_out ref2p_ctl cap_cmim w=7u l=7u
xcr2n ref2n_out ref2n_ctl cap_cmim w=7u l=7u

* Refresh pair 2 in PHI1
* NMOS only at the VCMI side, since VCMI sits at 1.0 V where a PMOS barely conducts
xrf2p ref2p_out S1 VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xrf2n ref2n_out S1 VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xrb2p ref2p_ctl S1 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xrb2n ref2n_ctl S1 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Share pair 2 in PHI2
* The plates of pair 2 stay near VCMI and VBN, so NMOS switches pass them.
xsh2p ref2p_out S2 sense2p_out VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xsh2n ref2n_out S2 sense2n_out VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xsc2p ref2p_ctl S2 sense2p_ctl VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xsc2n ref2n_ctl S2 sense2n_ctl VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Preset during reset
* Puts the nominal VOCM - VBN on pair 1, through its closed plate switches, before the first sample
xpctl CTRL PRESET VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xpop OUTP VOCM PRESET PRESETB VDDA VSSA tgate wn=2u wp=4u
xpon OUTN VOCM PRESET PRESETB VDDA VSSA tgate wn=2u wp=4u

* Preset of pair 2
* Pair 2 is cut off during reset, so its own plates are set to VCMI and VBN.
xp2op sense2p_out PRESET VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xp2on sense2n_out PRESET VCMI VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xp2cp sense2p_ctl PRESET VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xp2cn sense2n_ctl PRESET VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
.ends cmfb_sc
