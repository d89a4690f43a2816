.subckt bias VDD VSS IREF PD VBN VBP VCMI

* power-down input
xpdinv PD pdb VDD VSS bias_inv wn=0.42 wp=1
cw_pdb pdb VSS 10f

* reference current into the unit nfet diode
* the pin is parked at VSS in power-down, so that the reference source keeps a path
xirefn IREF pdb VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirefp IREF PD VBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirefoff IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioden VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbnoff VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_iref IREF VSS 10f

* unit pfet diode fed by a unit mirror of VBN
xmirror VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodep VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvbpoff VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMI divider, about 2 kohm Thevenin
* each sample recharges the top plates from VCMI, about 2 uA on average, which a filter resistor would turn into sag
* opened at the top, so that VCMI rests at VSS in power-down and feeds no leakage of the LVT switches
* the top unit is 0.2 um short to make up for the 22 ohm of its switch at tt
xvtop vtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.25 ad=69.6 as=69.6 pd=480.58 ps=480.58
xv1 vtop VCMI VSS sky130_fd_pr__res_high_po w=2.85 l=21.8
xv2 VCMI v2 VSS sky130_fd_pr__res_high_po w=2.85 l=22
xv3 v2 v1 VSS sky130_fd_pr__res_high_po w=2.85 l=22
xv4 v1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=22
cw_vtop vtop VSS 10f
xcvcmi VSS VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
cw_v2 v2 VSS 5f
cw_v1 v1 VSS 5f

.ends bias


.subckt bias_inv A Y VDD VSS wn=0.42 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* pfets at l=0.2, because l=0.15 leaks about 80 nA/um at ff and 105 C
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bias_inv
