.subckt analyzer VDD VSS OUTP OUTN TM CLR VBN VBP FAIL

* test mode buffers
xtmb VDD VSS TM TMB analyzer_inverter
xtmi VDD VSS TMB TMI analyzer_inverter
xclrb VDD VSS CLR CLRB analyzer_inverter

* bias gating
xmng VBN TMI NG VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmngp VBN TMB NG VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmngoff NG TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_ng NG VSS 10f

* local tail bias, 10 uA into four unit widths
xmbiason PS TMB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbias NB VBP PS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VBP unit
xmbiasd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ W=4 copies carry 2.5 uA
xmnboff NB TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_nb NB VSS 15f

* STMO switches
xmstp OUTP TMI AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstpp OUTP TMB AP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstn OUTN TMI AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstnp OUTN TMB AN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ap AP VSS 10f
cw_an AN VSS 10f

* input lift halfway to VDD
xmlift LT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrlp1 AP LP VSS sky130_fd_pr__res_high_po w=0.69 l=253.6689
xrlp2 LP LT VSS sky130_fd_pr__res_high_po w=0.69 l=253.6689
xrln1 AN LN VSS sky130_fd_pr__res_high_po w=0.69 l=253.6689
xrln2 LN LT VSS sky130_fd_pr__res_high_po w=0.69 l=253.6689
xcfp AP LP sky130_fd_pr__cap_mim_m3_1 w=10.9545 l=10.9545
xcfn AN LN sky130_fd_pr__cap_mim_m3_1 w=10.9545 l=10.9545
cw_lp LP VSS 10f
cw_ln LN VSS 10f
cw_lt LT VSS 10f

* threshold ladder, taps in 216ths of VDD
xmladder LDT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=7.3 l=0.35 ad=2.117 as=2.117 pd=15.18 ps=15.18
xrl1 LDT VCH VSS sky130_fd_pr__res_high_po w=0.69 l=432.0205  $ 0.23611
xrl2 VCH RH VSS sky130_fd_pr__res_high_po w=0.69 l=60.0301  $ 0.03333
xrl3 RH RM VSS sky130_fd_pr__res_high_po w=0.69 l=14.1683  $ 0.00833
xrl4 RM VCL VSS sky130_fd_pr__res_high_po w=0.69 l=75.3174  $ 0.04167
xrl5 VCL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1247.3417  $ 0.68056
cw_vch VCH VSS 10f
cw_rh RH VSS 10f
cw_rm RM VSS 10f
cw_vcl VCL VSS 10f

* difference amplifier and its replica on the taps, drains split over two load pairs
xma1h XH LP SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 20, halves of 32 um2 for offset
xma1l YL LP SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2h YH LN SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2l XL LN SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmat SA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VBN unit
xmb1h YH RH SB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of the input pair
xmb1l YL RH SB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2h XH RM SB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2l XL RM SB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbt SB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VBN unit
xrxh VDD XH VSS sky130_fd_pr__res_high_po w=0.35 l=123.6677
xryh VDD YH VSS sky130_fd_pr__res_high_po w=0.35 l=123.6677
xrxl VDD XL VSS sky130_fd_pr__res_high_po w=0.35 l=123.6677
xryl VDD YL VSS sky130_fd_pr__res_high_po w=0.35 l=123.6677
cw_xh XH VSS 5f
cw_yh YH VSS 5f
cw_xl XL VSS 5f
cw_yl YL VSS 5f

* common-mode preamplifiers
xmh1 CHN LP SH VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ halves average LP and LN
xmh2 CHN LN SH VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh3 CHP VCH SH VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 CHP VCH SH VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmht SH NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrhx VDD CHN VSS sky130_fd_pr__res_high_po w=0.35 l=497.5746
xrhy VDD CHP VSS sky130_fd_pr__res_high_po w=0.35 l=497.5746
xml1 CLN LP SL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 CLN LN SL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 CLP VCL SL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 CLP VCL SL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlt SL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlx VDD CLN VSS sky130_fd_pr__res_high_po w=0.35 l=497.5746
xrly VDD CLP VSS sky130_fd_pr__res_high_po w=0.35 l=497.5746
cw_chp CHP VSS 10f
cw_chn CHN VSS 10f
cw_clp CLP VSS 10f
cw_cln CLN VSS 10f

* window comparators, output low on a trip
xcdh VDD VSS YH XH NB TMI TDH analyzer_comparator
xcdl VDD VSS YL XL NB TMI TDL analyzer_comparator
xcch VDD VSS CHP CHN NB TMI TCH analyzer_comparator
xccl VDD VSS CLN CLP NB TMI TCL analyzer_comparator

* flags into the latch
xfdh VDD VSS TDH FDH analyzer_inverter
xfdl VDD VSS TDL FDL analyzer_inverter
xfch VDD VSS TCH FCH analyzer_inverter
xfcl VDD VSS TCL FCL analyzer_inverter
xnord VDD VSS FDH FDL ND analyzer_nor2
xnorc VDD VSS FCH FCL NC analyzer_nor2
xany VDD VSS ND NC ANY analyzer_nand2
xsetb VDD VSS ANY TMI CLRB SETB analyzer_nand3
xset VDD VSS SETB SET analyzer_inverter
xq VDD VSS CLR QB Q analyzer_nor2
xqb VDD VSS SET Q QB analyzer_nor2
xmfailn FAIL QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmfailp FAIL QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
cw_set SET VSS 5f
cw_q Q VSS 5f
cw_qb QB VSS 5f

.ends analyzer

.subckt analyzer_comparator VDD VSS L1 R1 NB TMI OUT
xm1 A L1 S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 20
xm2 B R1 S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmda A A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdb B B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxa A B VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 1.25 times the diode for hysteresis
xmxb B A VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmoa C A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnc C C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff OUT TMI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a A VSS 5f
cw_b B VSS 5f
cw_out OUT VSS 5f
.ends analyzer_comparator

.subckt analyzer_inverter VDD VSS A Y
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends analyzer_inverter

.subckt analyzer_nor2 VDD VSS A B Y
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa M A VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmpb Y B M VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends analyzer_nor2

.subckt analyzer_nand2 VDD VSS A B Y
xmna Y A M VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnb M B VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends analyzer_nand2

.subckt analyzer_nand3 VDD VSS A B C Y
xmna Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmnb M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmnc M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends analyzer_nand3
