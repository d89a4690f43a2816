.subckt hohold VDD VSS INP INN OUTP OUTN VCM IREF CLK PD TM TMC CLR FAIL

* bias and reference levels
xbias VDD VSS IREF PD VBN VBP VCMI bias
cw_vbn VBN VSS 20f
cw_vbp VBP VSS 20f
cw_vcmi VCMI VSS 30f
* VCM runs from its pin to the core and the analyzer
cw_vcm VCM VSS 30f

* clock phases
xclock VDD VSS CLK PD TM P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B clkgen
cw_p1n P1N VSS 15f
cw_p1nb P1NB VSS 15f
cw_p1t P1T VSS 15f
cw_p1tb P1TB VSS 15f
cw_p1 P1 VSS 15f
cw_p1b P1B VSS 15f
cw_p1e P1E VSS 15f
cw_p1eb P1EB VSS 15f
cw_p2 P2 VSS 15f
cw_p2b P2B VSS 15f

* sample-and-hold core
* the loop-break ports are tied here
xcore VDD VSS INP INN VTCM OUTP OUTN OUTP OUTN CMC CMC VCMI VCM VBN VBP PD P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B sh_core
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f

* self-test stimulus and analyzer
xstimulus VDD VSS TM TMC VTCM stimulus
cw_vtcm VTCM VSS 20f
xanalyzer VDD VSS OUTP OUTN VCM TM CLR VBN VBP FAIL analyzer

.ends hohold
