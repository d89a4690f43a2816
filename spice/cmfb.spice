.subckt cmfb VDD VSS OUTP OUTN VCM CMO VBN VBP PD

* sense, 1 Mohm and 0.25 pF from each output
xrsp1 OUTP SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp2 SP1 SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp3 SP2 SP3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsp4 SP3 S VSS sky130_fd_pr__res_high_po w=0.35 l=250
xcsp S OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xrsn1 OUTN SN1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn2 SN1 SN2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn3 SN2 SN3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrsn4 SN3 S VSS sky130_fd_pr__res_high_po w=0.35 l=250
xcsn S OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* lift to vdd, half the sense value, so that S = (Vcm + VDD)/2
xrl1 S L1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrl2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
* open in power-down
* l=0.35, because at l=0.15 the copy below leaks about 25 nA/um into VCM at ff and 105 C
xlift L2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM lifted by a copy of the sense and lift, so that R = (VCM + VDD)/2
* The copy keeps the sense capacitors as well, so supply ripple reaches S and R alike.
xrrp1 VCM RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrp2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrp3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrp4 RP3 R VSS sky130_fd_pr__res_high_po w=0.35 l=250
xcrp R VCM sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xrrn1 VCM RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrn2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrn3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrn4 RN3 R VSS sky130_fd_pr__res_high_po w=0.35 l=250
xcrn R VCM sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xrrl1 R RL1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrrl2 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrlift RL2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier at the lifted VCM
* one bias unit (10 uA)
xeatail ET VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 15 at 5 uA
xeas DA S ET VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xear DB R ET VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS sources, since a PMOS diode load has no headroom at ss and -20 C
xeasrca DA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xeasrcb DB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The resistors drop about 0.5 V so that the pair keeps its drain voltage at ff.
xshifta DA NDA VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
xshiftb DB CMO VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
* bypass, so that the drain nodes add no pole near the loop's crossover
xbypa DA NDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbypb DB CMO sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* folded mirror at the density of the sinks, so that NDA sits at CMO
xdiode NDA NDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmirror CMO NDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38

.ends cmfb
