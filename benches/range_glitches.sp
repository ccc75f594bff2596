* Range-change glitches of the phase control
* The transistor-level pga_ctrl (kit standard cells) drives a level_shift on each line as in the
* top level, through a gain 4, 16, 1, 16, 4 sequence that starts right after reset at 1 MS/s.
* benches/range_glitches.py count reads the logic and switch lines and prints range_glitches.

.include benches/include/range_glitches_stimulus.spice

* Pin source impedances, as in the fixture
rphi1 phi1_src phi1 100
rphi1e phi1e_src phi1e 100
rphi2 phi2_src phi2 100
rrange range_src range 100
rrange16 range16_src range16 100
rrstn rst_n_src rst_n 100

* Phase control
xctrl phi1 phi1e phi2 range range16 rst_n logic_sample logic_sample_early logic_amplify logic_amplify_g1 logic_amplify_g4 logic_amplify_b logic_short_b logic_autozero logic_noise_hold logic_cm_select logic_output_reset logic_preset vddd 0 pga_ctrl

* Switch drivers
* SPICE names are case blind, so the logic nets carry a prefix to stay apart from the switch lines.
xls_s1 logic_sample s1 s1b vddd vdda 0 level_shift
xls_s1e logic_sample_early s1e s1eb vddd vdda 0 level_shift
xls_s2 logic_amplify s2 s2b vddd vdda 0 level_shift
xls_s2g1 logic_amplify_g1 s2g1 s2g1b vddd vdda 0 level_shift
xls_s2g4 logic_amplify_g4 s2g4 s2g4b vddd vdda 0 level_shift
xls_s2fb logic_amplify_b s2fb s2fbb vddd vdda 0 level_shift
xls_s2sb logic_short_b s2sb s2sbb vddd vdda 0 level_shift
xls_saz logic_autozero saz sazb vddd vdda 0 level_shift
xls_snh logic_noise_hold snh snhb vddd vdda 0 level_shift
xls_scm logic_cm_select scm scmb vddd vdda 0 level_shift
xls_sro logic_output_reset sro srob vddd vdda 0 level_shift
xls_preset logic_preset preset presetb vddd vdda 0 level_shift

* Wire loads
* The estimated wire loads of the top level's switch lines, 20 fF on S1E and S1EB and 30 fF on
* every other line. The switches' gates are left out, so the edges are faster than in the top
* level and a short pulse is less filtered.
xw_s1 s1 0 cparasitic c=30f
xw_s1b s1b 0 cparasitic c=30f
xw_s1e s1e 0 cparasitic c=20f
xw_s1eb s1eb 0 cparasitic c=20f
xw_s2 s2 0 cparasitic c=30f
xw_s2b s2b 0 cparasitic c=30f
xw_s2g1 s2g1 0 cparasitic c=30f
xw_s2g1b s2g1b 0 cparasitic c=30f
xw_s2g4 s2g4 0 cparasitic c=30f
xw_s2g4b s2g4b 0 cparasitic c=30f
xw_s2fb s2fb 0 cparasitic c=30f
xw_s2fbb s2fbb 0 cparasitic c=30f
xw_s2sb s2sb 0 cparasitic c=30f
xw_s2sbb s2sbb 0 cparasitic c=30f
xw_saz saz 0 cparasitic c=30f
xw_sazb sazb 0 cparasitic c=30f
xw_snh snh 0 cparasitic c=30f
xw_snhb snhb 0 cparasitic c=30f
xw_scm scm 0 cparasitic c=30f
xw_scmb scmb 0 cparasitic c=30f
xw_sro sro 0 cparasitic c=30f
xw_srob srob 0 cparasitic c=30f
xw_preset preset 0 cparasitic c=30f
xw_presetb presetb 0 cparasitic c=30f

* Run
* The step shrinks on its own around every edge. The 0.5 ns ceiling only bounds the steps through
* the idle phases.
.csparam stop_time={stop_time}
.save v(vdda) v(vddd) v(s1) v(s1b) v(s1e) v(s1eb) v(s2) v(s2b) v(s2g1) v(s2g1b) v(s2g4) v(s2g4b) v(s2fb) v(s2fbb) v(s2sb) v(s2sbb) v(saz) v(sazb) v(snh) v(snhb) v(scm) v(scmb) v(sro) v(srob) v(preset) v(presetb) v(logic_sample) v(logic_sample_early) v(logic_amplify) v(logic_amplify_g1) v(logic_amplify_g4) v(logic_amplify_b) v(logic_short_b) v(logic_autozero) v(logic_noise_hold) v(logic_cm_select) v(logic_output_reset) v(logic_preset)
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n $&stop_time 0 0.5n uic
wrdata lines.txt v(vdda) v(vddd) v(s1) v(s1b) v(s1e) v(s1eb) v(s2) v(s2b) v(s2g1) v(s2g1b) v(s2g4) v(s2g4b) v(s2fb) v(s2fbb) v(s2sb) v(s2sbb) v(saz) v(sazb) v(snh) v(snhb) v(scm) v(scmb) v(sro) v(srob) v(preset) v(presetb) v(logic_sample) v(logic_sample_early) v(logic_amplify) v(logic_amplify_g1) v(logic_amplify_g4) v(logic_amplify_b) v(logic_short_b) v(logic_autozero) v(logic_noise_hold) v(logic_cm_select) v(logic_output_reset) v(logic_preset)
.endc
.end
