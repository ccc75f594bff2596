* Switched-capacitor CMFB
.subckt cmfb_sc OUTP OUTN CTRL VOCM VBN S1 S1B S2 S2B PRESET PRESETB VDDA VSSA

* Sense capacitors
* 0.15 pF each, large against the 4 um sink gates on CTRL so the sensing keeps most of the loop gain
xcsp OUTP CTRL cap_cmim w=10u l=10u
xcsn OUTN CTRL cap_cmim w=10u l=10u

* Refresh capacitors
* Charged to VOCM - VBN during PHI2 and shared with the sense capacitors during PHI1, while the
* outputs are shorted, so the charge sharing never disturbs an amplify phase.
xcrp refp_out refp_ctl cap_cmim w=7u l=7u
xcrn refn_out refn_ctl cap_cmim w=7u l=7u

* Refresh in PHI2
xrfp refp_out VOCM S2 S2B VDDA VSSA tgate wn=1u wp=2u
xrfn refn_out VOCM S2 S2B VDDA VSSA tgate wn=1u wp=2u
xrbp refp_ctl S2 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xrbn refn_ctl S2 VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Share in PHI1
xshp refp_out OUTP S1 S1B VDDA VSSA tgate wn=1u wp=2u
xshn refn_out OUTN S1 S1B VDDA VSSA tgate wn=1u wp=2u
xscp refp_ctl S1 CTRL VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xscn refn_ctl S1 CTRL VSSA sg13_hv_nmos w=1u l=0.6u ng=1

* Preset during reset
* Puts the nominal VOCM - VBN on the sense capacitors before the first sample
xpctl CTRL PRESET VBN VSSA sg13_hv_nmos w=1u l=0.6u ng=1
xpop OUTP VOCM PRESET PRESETB VDDA VSSA tgate wn=2u wp=4u
xpon OUTN VOCM PRESET PRESETB VDDA VSSA tgate wn=2u wp=4u
.ends cmfb_sc
