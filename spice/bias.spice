.subckt bias VDD VSS IREF PD VBN VBP VOCM VCMI VOCML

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

* fast-start pulse of about 1 us from the release of PD
* nfet and pfet gate capacitors in parallel keep the timing capacitance flat across the swing
xfsres pdb start VSS sky130_fd_pr__res_high_po w=0.35 l=450
xfscapn VSS start VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfscapp VDD start VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfsreset start PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long devices keep the crowbar current low while start ramps through the threshold
xfsdetect start started_n VDD VSS bias_inv_long
xfsbuffer started_n started VDD VSS bias_inv wn=0.42 wp=1
xfsgate PD started fast VDD VSS bias_nor2
xfsinv fast fastb VDD VSS bias_inv wn=0.42 wp=1
cw_start start VSS 10f
cw_started_n started_n VSS 5f
cw_started started VSS 5f
cw_fast fast VSS 20f
cw_fastb fastb VSS 20f

* VOCM and VOCML ladder, 18 units of about 10 kohm
* both dividers are opened at the top, so that every tap rests at VSS in power-down
* a tap at VDD would feed the leakage of the LVT switches on it
xltop ltop PD VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.25 ad=43.5 as=43.5 pd=300.58 ps=300.58
xl1 ltop l17 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl2 l17 l16 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl3 l16 l15 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl4 l15 l14 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl5 l14 l13 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl6 l13 l12 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl7 l12 l11 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl8 l11 l10 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl9 l10 l9 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl10 l9 l8 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl11 l8 l7 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl12 l7 l6 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl13 l6 l5 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl14 l5 l4 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl15 l4 l3 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl16 l3 l2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl17 l2 l1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
xl18 l1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20
cw_ltop ltop VSS 10f
cw_l13 l13 VSS 10f
cw_l8 l8 VSS 10f

* tap filters near 200 kHz, bypassed during the fast-start pulse
xfocm l8 ocm_mid VSS sky130_fd_pr__res_high_po w=0.35 l=220
xfocm2 ocm_mid VOCM VSS sky130_fd_pr__res_high_po w=0.35 l=220
xbocm l8 fast fastb VOCM VDD VSS bias_tgate
xcocm VSS VOCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfocml l13 ocml_mid VSS sky130_fd_pr__res_high_po w=0.35 l=220
xfocml2 ocml_mid VOCML VSS sky130_fd_pr__res_high_po w=0.35 l=220
xbocml l13 fast fastb VOCML VDD VSS bias_tgate
xcocml VSS VOCML VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_ocm_mid ocm_mid VSS 5f
cw_ocml_mid ocml_mid VSS 5f

* VCMI divider, about 2 kohm Thevenin
* each sample recharges the top plates from VCMI, about 2 uA on average, which a filter resistor would turn into sag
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


.subckt bias_inv_long A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_inv_long


.subckt bias_nor2 A B Y VDD VSS
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_nor2


.subckt bias_tgate A EN ENB Y VDD VSS
xn A EN Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp A ENB Y VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_tgate
