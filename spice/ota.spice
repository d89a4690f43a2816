.subckt ota VDD VSS INP INN OUTP OUTN CMC VBN VBP

* input pair
* tail, ten bias units (100 uA)
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 16 at 50 uA, 40 um2 a side for offset, in two halves for a common-centroid quad
xinp1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinp2 FN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn1 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 125 uA each from a local diode
* The 13.5 ratio rather than 12.5 makes up for the diode's larger drain voltage.
xfoldbias PFB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoldref PFB PFB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 10 at 125 uA, 432 um2, wide for a saturation voltage near 0.19 V at ff and 105 C
xfoldp FP PFB VDD VDD sky130_fd_pr__pfet_01v8 w=216 l=2 ad=62.64 as=62.64 pd=432.58 ps=432.58
xfoldn FN PFB VDD VDD sky130_fd_pr__pfet_01v8 w=216 l=2 ad=62.64 as=62.64 pd=432.58 ps=432.58

* cascodes
* gm/ID 14 at 72 uA, short for the folding-node pole
xpcasp OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xpcasn OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
* gm/ID 15 at 72 uA
xncasp OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xncasn OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sinks driven by the common-mode loop, gm/ID 12 at 72 uA, 100 um2 for offset
xsinkp SP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsinkn SN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Miller compensation of the common-mode loop around the sinks, with nulling resistors
xccp CMC ZP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrzp ZP OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=8
xccn CMC ZN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrzn ZN OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=8

* cascode gate levels
xbpcn VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* At 1.62 V the output reaches 1.15 V, which leaves 0.47 V to the folding source and cascode.
* This diode splits it at ff and 105 C as 0.29 V and 0.18 V, against saturation voltages of 0.19 and 0.14 V.
xbpcp VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbncp VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leaves about 0.2 V across the sinks
xbncn VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota
