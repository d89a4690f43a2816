.include ota.spice
.include cmfb.spice
.include flip.spice

* OAP, OAN and CMO break the differential and common-mode loops for the stability bench.
* The level above ties OAP to OUTP, OAN to OUTN and CMO to CMC.
.subckt sh_core VDD VSS INP INN VTCM OUTP OUTN OAP OAN CMO CMC VCMI VCM VBN VBP PD P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B

* the p-side top plate XP feeds the amplifier's inverting input
xota VDD VSS XN XP OAP OAN CMC VBN VBP ota
xcmfb VDD VSS OUTP OUTN VCM CMO VBN VBP PD cmfb
xflip VDD VSS INP INN VTCM VCMI XP XN OUTP OUTN P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B flip

* outputs held at VSS in power-down
xpdp OUTP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn OUTN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sh_core
