.subckt analyzer VDD VSS OUTP OUTN VCM TM CLR VBN VBP FAIL

* test mode buffers
xtmb VDD VSS TM TMB analyzer_inverter
xtmi VDD VSS TMB TMI analyzer_inverter
xclrb VDD VSS CLR CLRB analyzer_inverter

* gated VBN
xmngn VBN TMI NG VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmngp VBN TMB NG VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmngoff NG TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_ng NG VSS 10f

* local tail line from one VBP unit
* The VBP mirror is gated at its source. A pfet_01v8_lvt gate switch on VBP leaks
* about 270 nA from VDD into the bias line at ff and 105 C while TM is low.
xmbiason PS TMB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbias NB VBP PS VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VBP unit
xmbiasd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 19, W=4 copies carry 2.5 uA
xmnboff NB TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_ps PS VSS 5f
cw_nb NB VSS 15f

* STMO switches
xmstpn OUTP TMI AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstpp OUTP TMB AP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstnn OUTN TMI AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstnp OUTN TMB AN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ap AP VSS 10f
cw_an AN VSS 10f

* input lift halfway to VDD
* The MIM capacitors across the lower resistors match the gate load on LP and LN,
* so the divider is flat in frequency and a 30 ns excursion reaches the pairs whole.
xmlift LT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrlp1 AP LP VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrlp2 LP LT VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrln1 AN LN VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrln2 LN LT VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xcfp AP LP sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xcfn AN LN sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
cw_lp LP VSS 10f
cw_ln LN VSS 10f
cw_lt LT VSS 10f

* VCM lifted by a copy of the input lift, the centre of the common-mode window
* Three units a leg keep the VCM pin current near 1.8 uA at 1.98 V, since this lift carries DC only.
* Its switches are a third of the STMO and lift switches, so that their drops match at a third of the current.
xmvcn VCM TMI VP VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmvcp VCM TMB VP VDD sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.35 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xrv1 VP V1 VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrv2 V1 V2 VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrv3 V2 LV VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrv4 LV V4 VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrv5 V4 V5 VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xrv6 V5 VT VSS sky130_fd_pr__res_high_po w=1.41 l=519.85
xmvlift VT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=6.67 l=0.35 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
cw_vp VP VSS 5f
cw_lv LV VSS 10f
cw_vt VT VSS 5f

* threshold ladder
* Taps are VCH 164.5/216, RH 156/216 + 1/126 and RM 156/216 of VDD.
* RH - RM sets the difference window and VCH - RM the common-mode window.
* The top switch is sized to drop 0.69 times the lift switch drop, which keeps the
* taps aligned with the lifted outputs.
xmladder LDT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=7.3 l=0.35 ad=2.117 as=2.117 pd=15.18 ps=15.18
xrl1 LDT VCH VSS sky130_fd_pr__res_high_po w=0.69 l=436.02
xrl2 VCH RH VSS sky130_fd_pr__res_high_po w=0.69 l=56.76
xrl3 RH RM VSS sky130_fd_pr__res_high_po w=0.69 l=13.44
xrl4 RM VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1322.66
cw_ldt LDT VSS 5f
cw_vch VCH VSS 10f
cw_rh RH VSS 10f
cw_rm RM VSS 10f

* difference amplifier with its replica on RH and RM
* Each device is split in two drains, one into each load pair, so that the
* difference of the two tail currents moves both loads of a pair alike and
* leaves the window untouched. The replica has twice the area for offset, so its
* gm is about 9% higher at the same current. The RH step of VDD/126 includes that.
xma1h XH LP SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 20, 32 um2 a side for offset
xma1l YL LP SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2h YH LN SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2l XL LN SA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmat SA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VBN unit
xmb1h YH RH SB VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 22, static input
xmb1l YL RH SB VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb2h XH RM SB VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb2l XL RM SB VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbt SB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VBN unit
xrxh VDD XH VSS sky130_fd_pr__res_high_po w=0.69 l=262.16
xryh VDD YH VSS sky130_fd_pr__res_high_po w=0.69 l=262.16
xrxl VDD XL VSS sky130_fd_pr__res_high_po w=0.69 l=262.16
xryl VDD YL VSS sky130_fd_pr__res_high_po w=0.69 l=262.16
cw_sa SA VSS 5f
cw_sb SB VSS 5f
cw_xh XH VSS 5f
cw_yh YH VSS 5f
cw_xl XL VSS 5f
cw_yl YL VSS 5f

* common-mode preamplifier with its replica on VCH and RM
* Split drains as in the difference amplifier. The two pairs are alike, so the
* window is set by the VCH to RM step whatever their gain. The step is 0.92 of
* VDD/24, because at the trip the pairs are steered hard and the comparator
* hysteresis refers back to their inputs about three times larger.
xmch1 CHN LP SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 20, LP and LN halves average
xmch2 CHN LN SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl1 CLN LP SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl2 CLN LN SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvh1 CHP LV SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvh2 CHP LV SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvl1 CLP LV SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvl2 CLP LV SC VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct SC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA tail
xmrh1 CHP VCH SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh2 CHP VCH SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh3 CLN VCH SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh4 CLN VCH SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrl1 CHN RM SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrl2 CHN RM SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrl3 CLP RM SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrl4 CLP RM SR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt SR NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrhx VDD CHN VSS sky130_fd_pr__res_high_po w=0.35 l=497.57
xrhy VDD CHP VSS sky130_fd_pr__res_high_po w=0.35 l=497.57
xrlx VDD CLN VSS sky130_fd_pr__res_high_po w=0.35 l=497.57
xrly VDD CLP VSS sky130_fd_pr__res_high_po w=0.35 l=497.57
cw_sc SC VSS 5f
cw_sr SR VSS 5f
cw_chp CHP VSS 10f
cw_chn CHN VSS 10f
cw_clp CLP VSS 10f
cw_cln CLN VSS 10f

* window comparators, output low on a trip
xcdh VDD VSS YH XH SDH TMI TDH analyzer_comparator
xmtdh SDH NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA, catches a 30 ns excursion
xcdl VDD VSS YL XL SDL TMI TDL analyzer_comparator
xmtdl SDL NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcch VDD VSS CHP CHN SCH TMI TCH analyzer_comparator
xmtch SCH NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA, the common-mode window is wide
xccl VDD VSS CLN CLP SCL TMI TCL analyzer_comparator
xmtcl SCL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
cw_any ANY VSS 5f
cw_set SET VSS 5f

* reset-dominant latch and output
xq VDD VSS CLR QB Q analyzer_nor2
xqb VDD VSS SET Q QB analyzer_nor2
xmfailn FAIL QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmfailp FAIL QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
cw_q Q VSS 5f
cw_qb QB VSS 5f

.ends analyzer

* Every pfet_01v8 here has L of 0.35 um or more. At L = 0.15 um it leaks about
* 100 nA per um at ff and 105 C, which would dominate the standby current.
.subckt analyzer_comparator VDD VSS L R S TMI OUT
xm1 A L S VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 20
xm2 B R S VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmda A A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ short for speed, offset divides by the preamplifier gain
xmdb B B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxa A B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1.25 times the diode for hysteresis
xmxb B A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmoa C A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc C C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff OUT TMI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a A VSS 5f
cw_b B VSS 5f
cw_c C VSS 5f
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
