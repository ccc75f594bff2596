* Loop-gain network and analysis
* Supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {vdd/2}

* Switches held in PHI2
* The parameter gain4 (0 or 1) from the deck picks the range.
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs1e s1e 0 0
vs2 s2 0 {vdd}
vs2b s2b 0 0
vs2g1 s2g1 0 {vdd*(1-gain4)}
vs2g1b s2g1b 0 {vdd*gain4}
vs2g4 s2g4 0 {vdd*gain4}
vs2g4b s2g4b 0 {vdd*(1-gain4)}
vpre preset 0 0
vpreb presetb 0 {vdd}

* Array, core and CMFB wired as in the top level
* Injection sources sit between each top plate (A side) and its OTA input (B side).
xarray vocm vocm topp topn outp outn vcmi s1 s1b s1e s2 s2b s2g1 s2g1b s2g4 s2g4b vdda 0 sc_array
xbias ibias vbn vbp vcn vcp vrefn vrefp vdda 0 bias_gen
xota gatep gaten outp outn ctrl vbn vbp vcp gnp gnn snp snn gpp gpn spp spn vdda 0 ota_main
xbnp snp vrefn gnp vbn vbp vcn vcp vdda 0 boost_n
xbnn snn vrefn gnn vbn vbp vcn vcp vdda 0 boost_n
xbpp spp vrefp gpp vbn vbp vcn vcp vdda 0 boost_p
xbpn spn vrefp gpn vbn vbp vcn vcp vdda 0 boost_p
xcmfb outp outn ctrl vocm vbn s1 s1b s2 s2b preset presetb vdda 0 cmfb_sc

* Wire loads as in the top level
xwtp topp 0 cparasitic c=20f
xwtn topn 0 cparasitic c=20f
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f
xwsnp snp 0 cparasitic c=10f
xwsnn snn 0 cparasitic c=10f
xwgnp gnp 0 cparasitic c=8f
xwgnn gnn 0 cparasitic c=8f
xwspp spp 0 cparasitic c=10f
xwspn spn 0 cparasitic c=10f
xwgpp gpp 0 cparasitic c=8f
xwgpn gpn 0 cparasitic c=8f

* SAR stand-in tracking
xsarswp outp sarp vdda 0 vdda 0 tgate wn=20u wp=40u
xsarswn outn sarn vdda 0 vdda 0 tgate wn=20u wp=40u
xsarcp sarp 0 cap_cmim w=36.45u l=36.45u
xsarcn sarn 0 cap_cmim w=36.45u l=36.45u

* Middlebrook injection, antiphase on both sides
* Each OTA input (B side) meets its top plate (A side) through an ammeter and the injection source.
vmap junctionp topn 0
vzp gatep junctionp dc 0 ac 0.5
izp 0 junctionp dc 0 ac 0
vman junctionn topp 0
vzn gaten junctionn dc 0 ac -0.5
izn 0 junctionn dc 0 ac 0

* Differential servo on the top plates
eservo sdiff 0 vol='v(outp)-v(outn)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
etiep tiep vcmi vol='v(sfilt)'
etien tien vcmi vol='-v(sfilt)'
rtiep topp tiep 1e12
rtien topn tien 1e12

* Common-mode servo on the CMFB node
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectl ctlservo 0 vol='1.07+100*v(cmfilt)'
rctl ctrl ctlservo 1e12

* Middlebrook analysis
* Leaves the loop gain in the vector loop of the last plot and writes it to loop.txt.
.control
set num_threads=1
op

* Voltage injection
ac dec 40 10 3g
let voltage_ratio = -(v(topn)-v(topp))/(v(gatep)-v(gaten))

* Current injection
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 10 3g
let current_ratio = (i(vmap)-i(vman))/(i(vzn)-i(vzp))
let loop = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
wrdata loop.txt loop
.endc
