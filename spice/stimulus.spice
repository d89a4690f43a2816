.subckt stimulus VDD VSS TM TMC VTCM

* switch drives
xtminv TM tmb VDD VSS stimulus_inv wn=1 wp=3
xtmcinv TMC tmcb VDD VSS stimulus_inv wn=0.42 wp=1
xbypass TM tmcb bypassb VDD VSS stimulus_nand2
cw_tmb tmb VSS 10f
cw_tmcb tmcb VSS 5f
cw_bypassb bypassb VSS 10f

* divider, units of about 1.25 kohm: 11 + 0.5 + 9 above 11 for 0.35 VDD, 9 above 11 for 0.55 VDD
* the last upper unit is 0.38 um short to make up for the 87 ohm of the bypass pfet at tt
* the pfets switch from VDD with full gate drive, so neither one sets a level
xenable upper tmb VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xbypassp segment bypassb VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xb1 upper b1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb2 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb3 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb4 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb5 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb6 b5 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb7 b6 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb8 b7 b8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb9 b8 b9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb10 b9 b10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xb11 b10 b11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xbhalf1 b11 segment VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xbhalf2 b11 segment VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa1 segment a1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa2 a1 a2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa3 a2 a3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa4 a3 a4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa5 a4 a5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa6 a5 a6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa7 a6 a7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa8 a7 a8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xa9 a8 VTCM VSS sky130_fd_pr__res_high_po w=1.41 l=3.82
xc1 VTCM c1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc2 c1 c2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc3 c2 c3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc4 c3 c4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc5 c4 c5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc6 c5 c6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc7 c6 c7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc8 c7 c8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc9 c8 c9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc10 c9 c10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
xc11 c10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.2
cw_upper upper VSS 10f
cw_segment segment VSS 10f

* VTCM at VSS outside test mode
xpark VTCM tmb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stimulus


.subckt stimulus_inv A Y VDD VSS wn=0.42 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* pfets at l=0.2, because l=0.15 leaks about 80 nA/um at ff and 105 C
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stimulus_inv


.subckt stimulus_nand2 A B Y VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends stimulus_nand2
