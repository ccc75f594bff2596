* Main OTA
.subckt ota_main INP INN OUTP OUTN CTRL VBN VBP VCP GNP GNN SNP SNN GPP GPN SPP SPN VDDA VSSA

* Tail
* 400 uA at the 3.125 uA/um PMOS source density set by bias_gen, in 40 fingers of 3.2 um, gives
* the input pair the gm that gain-4 settling within 125 ns needs.
* The cascode from VCP holds the tail at the VSD of the bias diode, so the tail current, and with
* it the CMFB node, does not move with VDDA. It is as wide as the tail, for the same VSD.
xtail tailtop VBP VDDA VDDA sg13_hv_pmos w=128u l=1u ng=40
xtailcas tail VCP tailtop VDDA sg13_hv_pmos w=128u l=0.5u ng=8

* Input pair
* 200 uA per side at gm/ID near 7.3 gives 1.55 mS at tt and a gain-4 crossover near 13 MHz at
* ss_3v0_125. The width follows the current, and L = 0.5 um keeps Cgs near 0.15 pF against the
* 0.3 pF input budget.
* The bulk sits on the common source, so the pair has no body effect at VCMI = 1.0 V.
xinp SNN INP tail tail sg13_hv_pmos w=106.4u l=0.5u ng=8
xinn SNP INN tail tail sg13_hv_pmos w=106.4u l=0.5u ng=8

* NMOS sinks, fixed part
* 250 uA in 25 unit fingers, the pair's 200 uA and the cascode's 100 uA less the CMFB part.
* gm/ID near 4.5 for a low noise factor, VDS held at 0.6 V by boost_n. L = 2 um gives the gate
* area that keeps the gain-4 flicker noise near 0.11 mV rms.
xsinkp SNP VBN VSSA VSSA sg13_hv_nmos w=40u l=2u ng=25
xsinkn SNN VBN VSSA VSSA sg13_hv_nmos w=40u l=2u ng=25

* NMOS sinks, CMFB part
* 50 uA each in unit fingers, so CTRL sits at VBN and the common-mode loop has about 0.2 mS of
* control transconductance a side
xcmp SNP CTRL VSSA VSSA sg13_hv_nmos w=8u l=2u ng=5
xcmn SNN CTRL VSSA VSSA sg13_hv_nmos w=8u l=2u ng=5

* Folding-node placement capacitors
* The folding node pole sets twice the real part of the NMOS booster pair, so 0.26 pF on top of
* the devices and the 0.12 pF of drawn wiring puts the pair near 1.85 times the gain-1 crossover.
* Being MIM, it follows the cap corner as the crossover does.
xcfoldp SNP VSSA cap_cmim w=13.05u l=13.05u
xcfoldn SNN VSSA cap_cmim w=13.05u l=13.05u

* NMOS cascodes, gates from boost_n
* 100 uA at gm/ID near 12, so 0.35 V of VDS is enough at ss_3v0_125
xcasnp OUTP GNP SNP VSSA sg13_hv_nmos w=24u l=0.5u ng=4
xcasnn OUTN GNN SNN VSSA sg13_hv_nmos w=24u l=0.5u ng=4

* PMOS cascodes, gates from boost_p
* 100 uA at gm/ID near 10
xcaspp OUTP GPP SPP VDDA sg13_hv_pmos w=64u l=0.5u ng=8
xcaspn OUTN GPN SPN VDDA sg13_hv_pmos w=64u l=0.5u ng=8

* Source-node placement capacitors
* The same placement for the PMOS booster pair, which shows in the output impedance. 0.32 pF
* over 56 fF of drawn wiring puts the pair's real part near 1.7 crossovers, which keeps its
* damping above 0.62 at ff_3v6_m40.
xcsrcp SPP VDDA cap_cmim w=14.4u l=14.4u
xcsrcn SPN VDDA cap_cmim w=14.4u l=14.4u

* PMOS sources
* 100 uA at 3.125 uA/um, VSD held at 0.6 V by boost_p
xsrcp SPP VBP VDDA VDDA sg13_hv_pmos w=32u l=1u ng=10
xsrcn SPN VBP VDDA VDDA sg13_hv_pmos w=32u l=1u ng=10
.ends ota_main
