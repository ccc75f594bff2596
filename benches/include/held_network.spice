* PGA blocks with the switches held
* Supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {vdd/2}

* Switch levels
* The deck sets the parameters sample (1 holds PHI1, 0 holds PHI2), gain4 (0 or 1, in PHI2) and
* gain16 (0 or 1, in either phase, and it overrides gain4).
vs1 s1 0 {vdd*sample}
vs1b s1b 0 {vdd*(1-sample)}
vs1e s1e 0 {vdd*sample*(1-gain16)}
vs2 s2 0 {vdd*(1-sample)}
vs2b s2b 0 {vdd*sample}
vs2g1 s2g1 0 {vdd*(1-sample)*(1-gain4)*(1-gain16)}
vs2g1b s2g1b 0 {vdd-vdd*(1-sample)*(1-gain4)*(1-gain16)}
vs2g4 s2g4 0 {vdd*(1-sample)*(1-(1-gain4)*(1-gain16))}
vs2g4b s2g4b 0 {vdd-vdd*(1-sample)*(1-(1-gain4)*(1-gain16))}
vpre preset 0 0
vpreb presetb 0 {vdd}

* Gain-16 switch levels
vs2fb s2fb 0 {vdd*(1-sample)*(1-gain16)}
vs2fbb s2fbb 0 {vdd-vdd*(1-sample)*(1-gain16)}
vs2sb s2sb 0 {vdd*(1-sample)*gain16}
vs2sbb s2sbb 0 {vdd-vdd*(1-sample)*gain16}
vsaz saz 0 {vdd*sample*gain16}
vsnh snh 0 {vdd*sample*gain16}
vsnhb snhb 0 {vdd-vdd*sample*gain16}
vscm scm 0 {vdd*sample*gain16}
vscmb scmb 0 {vdd-vdd*sample*gain16}
vsro sro 0 {vdd*sample*(1-gain16)}
vsrob srob 0 {vdd-vdd*sample*(1-gain16)}
vsarg sarg 0 {vdd*(1-sample)}
vsargb sargb 0 {vdd*sample}

* Blocks wired as in the top level
* Every loop that a bench may open has a break between its driving side and its driven side.
xarray vocm vocm topp topn bp1 bn1 bpb bnb outp outn vcmi s1 s1b s1e s2 s2b s2g1 s2g1b s2g4 s2g4b
+ s2fb s2fbb s2sb s2sbb saz snh snhb sro srob vdda 0 sc_array
xbias ibias vbn vbp vcn vcp vrefn vrefp vdda 0 bias_gen
xcore gatep gaten outp outn ctrl vbn vbp vcn vcp vrefn vrefp drive_gnp drive_gnn drive_gpp drive_gpn
+ gnp gnn gpp gpn snp snn spp spn vdda 0 ota_core
xcmfb outp outn drive_ctrl vocm vcmi vbn s1 s1b s2 s2b scm scmb preset presetb vdda 0 cmfb_sc

* Wire loads as in the top level
xwtp topp 0 cparasitic c=20f
xwtn topn 0 cparasitic c=20f
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f

* Booster joins
* Each booster output meets the cascode gate it drives outside the drawn core, as in the top
* level, across about 50 um of Metal5 between their pins.
xwgnp gnp 0 cparasitic c=5f
xwgnn gnn 0 cparasitic c=5f
xwgpp gpp 0 cparasitic c=5f
xwgpn gpn 0 cparasitic c=5f

* Wire load of the control line, as in the top level
xwctl ctrl 0 cparasitic c=10f

* Gain-16 wire loads of the top plates and outputs, as in the top level
* They come after the first release's lines, whose order sets ngspice's rounding.
xwtp16 topp 0 cparasitic c=20f
xwtn16 topn 0 cparasitic c=20f
xwop16 outp 0 cparasitic c=8f
xwon16 outn 0 cparasitic c=8f

* SAR stand-in, tracking in PHI2
xsarswp outp sarp sarg sargb vdda 0 tgate wn=20u wp=40u
xsarswn outn sarn sarg sargb vdda 0 tgate wn=20u wp=40u
xsarcp sarp 0 cap_cmim w=36.45u l=36.45u
xsarcn sarn 0 cap_cmim w=36.45u l=36.45u
rsartp sarp vocm 1e12
rsartn sarn vocm 1e12

* Loop breaks
* Each is an ammeter (vm) from the junction to the driving side, a series voltage source (vz) from
* the junction to the driven side and a shunt current source (iz) into the junction. All are zero
* until a bench alters one for a Middlebrook injection.
vm_inp junction_inp topn 0
vz_inp gatep junction_inp dc 0 ac 0
iz_inp 0 junction_inp dc 0 ac 0
vm_inn junction_inn topp 0
vz_inn gaten junction_inn dc 0 ac 0
iz_inn 0 junction_inn dc 0 ac 0
vm_ctrl junction_ctrl drive_ctrl 0
vz_ctrl ctrl junction_ctrl dc 0 ac 0
iz_ctrl 0 junction_ctrl dc 0 ac 0
vm_gnp junction_gnp drive_gnp 0
vz_gnp gnp junction_gnp dc 0 ac 0
iz_gnp 0 junction_gnp dc 0 ac 0
vm_gnn junction_gnn drive_gnn 0
vz_gnn gnn junction_gnn dc 0 ac 0
iz_gnn 0 junction_gnn dc 0 ac 0
vm_gpp junction_gpp drive_gpp 0
vz_gpp gpp junction_gpp dc 0 ac 0
iz_gpp 0 junction_gpp dc 0 ac 0
vm_gpn junction_gpn drive_gpn 0
vz_gpn gpn junction_gpn dc 0 ac 0
iz_gpn 0 junction_gpn dc 0 ac 0

* Differential servo on the top plates
* In PHI1 the top-plate switches hold the plates, and the 1 Tohm ties change nothing.
eservo sdiff 0 vol='v(outp)-v(outn)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
etiep tiep vcmi vol='v(sfilt)-1e6*v(tcmfilt)'
etien tien vcmi vol='-v(sfilt)-1e6*v(tcmfilt)'
rtiep topp tiep 1e12
rtien topn tien 1e12

* Common-mode servo on the top plates
* Junction leakage through the 1 Tohm ties moved the plates 0.15 V below VCMI at 125 C, so the
* ties' common mode is driven to hold them at VCMI.
etcm tcmerr 0 vol='(v(topp)+v(topn))/2-v(vcmi)'
rtcm tcmerr tcmfilt 1e9
ctcm tcmfilt 0 1e3

* Servo on the gain-4 shorted bottom plates
* At gain 4 nothing but leakage reaches them, which took them to 2.9 V at ss_3v0_125 and turned
* off the NMOS of the short. They are held at their PHI1 level, VOCM.
ebot boterr 0 vol='(v(bp1)+v(bn1))/2-v(vocm)'
rbot boterr botfilt 1e9
cbot botfilt 0 1e3
etieb tieb 0 vol='v(vocm)-1e6*v(botfilt)'
rtiebp bp1 tieb 1e12
rtiebn bn1 tieb 1e12

* Servo on group B's shorted bottom plates
* At gain 16 nothing but leakage reaches them either, so they are held at VOCM the same way.
ebotb boterrb 0 vol='(v(bpb)+v(bnb))/2-v(vocm)'
rbotb boterrb botfiltb 1e9
cbotb botfiltb 0 1e3
etiebb tiebb 0 vol='v(vocm)-1e6*v(botfiltb)'
rtiebbp bpb tiebb 1e12
rtiebbn bnb tiebb 1e12

* Ties of the second CMFB pair
* Off duty, the second pair's plates hold their charge with nothing but junctions to define them,
* and Newton finds no operating point. 1 Gohm ties to their refresh levels give it one, and open
* while the pair is on duty in the gain-16 PHI1. The ties reach into cmfb_sc, which stays schematic.
rtiesense2p xcmfb.sense2p_out vcmi {1e9+sample*gain16*1e18}
rtiesense2n xcmfb.sense2n_out vcmi {1e9+sample*gain16*1e18}
rtiesense2pc xcmfb.sense2p_ctl vbn {1e9+sample*gain16*1e18}
rtiesense2nc xcmfb.sense2n_ctl vbn {1e9+sample*gain16*1e18}

* Newton start on the outputs
* With the second CMFB pair and the gain-16 switches, ngspice found no operating point at
* ss_3v0_m40 and fell back to a transient one that left the outputs at 0.45 V, where the servos
* had not acted. Starting the outputs at VOCM, where every servo holds them, finds it.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* Common-mode servo on the CMFB node
* Its target is VOCM, and VCMI in the gain-16 PHI1, where the second CMFB pair holds the outputs.
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)-sample*gain16*(v(vcmi)-v(vocm))'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectl ctlservo 0 vol='1.07+100*v(cmfilt)'
rctl ctrl ctlservo 1e12

* Ties of the first CMFB pair
* In the gain-16 PHI1 the first pair is off duty, cut off at both plates, and Newton finds no
* operating point with its plates left to junctions. 1 Gohm ties across its plate switches give it
* one there, and open in every other state. Each tie lies across a switch, so it adds no new
* position to the matrix, which the first release's states need to keep their convergence.
rtiesense1p xcmfb.sense1p_out outp {1e9+(1-sample*gain16)*1e18}
rtiesense1n xcmfb.sense1n_out outn {1e9+(1-sample*gain16)*1e18}
rtiesense1pc xcmfb.sense1p_ctl drive_ctrl {1e9+(1-sample*gain16)*1e18}
rtiesense1nc xcmfb.sense1n_ctl drive_ctrl {1e9+(1-sample*gain16)*1e18}
