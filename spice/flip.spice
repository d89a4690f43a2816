.include tg.spice

.subckt flip VDD VSS INP INN VTCM VCMI XP XN OUTP OUTN P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B

* p side
xs1np INP BP P1N P1NB VDD VSS tg_s1n
xs1tp VTCM BP P1T P1TB VDD VSS tg_s1t
xs2p XP VCMI P1E P1EB VDD VSS tg_s2
xs3p BP OUTP P2 P2B VDD VSS tg_s3
* hold capacitor, top plate c0 on the amplifier input
xcp1 XP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcp2 XP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcp3 XP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcp4 XP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* n side
xs1nn INN BN P1N P1NB VDD VSS tg_s1n
xs1tn VTCM BN P1T P1TB VDD VSS tg_s1t
xs2n XN VCMI P1E P1EB VDD VSS tg_s2
xs3n BN OUTN P2 P2B VDD VSS tg_s3
xcn1 XN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcn2 XN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcn3 XN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcn4 XN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output reset
xs4 OUTP OUTN P1 P1B VDD VSS tg_s4

.ends flip
