.subckt clkgen VDD VSS CLK PD TM P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B

* power-down input
xpdinv PD pdb VDD VSS clkgen_inv wn=0.42 wp=1
cw_pdb pdb VSS 10f

* test mode latched while no sample phase is requested
* TM can then move at any time without a runt pulse on P1N or P1T
xidle sample sample_late idle VDD VSS clkgen_nor2 wn=0.42 wp=2
xidleinv idle busy VDD VSS clkgen_inv wn=0.42 wp=1
xtmlatch TM idle busy tmb tmbuf VDD VSS clkgen_latch
cw_idle idle VSS 5f
cw_busy busy VSS 5f
cw_tmb tmb VSS 5f
cw_tmbuf tmbuf VSS 5f

* clock input gated by power-down
xclkgate CLK pdb clkb VDD VSS clkgen_nand2 wn=0.84 wp=1
xclkinv clkb clk_int VDD VSS clkgen_inv wn=0.84 wp=2
cw_clkb clkb VSS 5f
cw_clk_int clk_int VSS 5f

* sample request, waits for p2 to be off
xsample clkb p2_off_late sample VDD VSS clkgen_nor2 wn=0.84 wp=4
cw_sample sample VSS 5f

* sample phases, the early one ahead of the others by the first delay
xd1 sample sample_late VDD VSS clkgen_delay length=30
xp1egate sample VDD p1e_n VDD VSS clkgen_nand2 wn=0.84 wp=1
xp1gate sample_late VDD p1_n VDD VSS clkgen_nand2 wn=0.84 wp=1
xp1ngate sample_late tmb p1n_n VDD VSS clkgen_nand2 wn=0.84 wp=1
xp1tgate sample_late tmbuf p1t_n VDD VSS clkgen_nand2 wn=0.84 wp=1
cw_sample_late sample_late VSS 10f
cw_p1e_n p1e_n VSS 5f
cw_p1_n p1_n VSS 5f
cw_p1n_n p1n_n VSS 5f
cw_p1t_n p1t_n VSS 5f

* hold request, waits for p1, p1n and p1t to be off
xp1any P1 P1N P1T p1_none VDD VSS clkgen_nor3 wn=0.42 wp=2
xp1anyinv p1_none p1_any VDD VSS clkgen_inv wn=0.42 wp=1
xd2 p1_any p1_any_late VDD VSS clkgen_delay length=12
xhold PD p1_any_late clk_int hold VDD VSS clkgen_nor3 wn=0.84 wp=6
xp2gate hold VDD p2_n VDD VSS clkgen_nand2 wn=0.84 wp=1
cw_p1_none p1_none VSS 5f
cw_p1_any p1_any VSS 5f
cw_p1_any_late p1_any_late VSS 10f
cw_hold hold VSS 5f
cw_p2_n p2_n VSS 5f

* p2 turn-off delay before any sample phase
xp2inv P2 p2b_local VDD VSS clkgen_inv wn=0.42 wp=1
xp2inv2 p2b_local p2_local VDD VSS clkgen_inv wn=0.42 wp=1
xd3 p2_local p2_off_late VDD VSS clkgen_delay length=20
cw_p2b_local p2b_local VSS 5f
cw_p2_local p2_local VSS 5f
cw_p2_off_late p2_off_late VSS 10f

* phase drivers
xp1edrv p1e_n P1E P1EB VDD VSS clkgen_driver
xp1drv p1_n P1 P1B VDD VSS clkgen_driver
xp1ndrv p1n_n P1N P1NB VDD VSS clkgen_driver
xp1tdrv p1t_n P1T P1TB VDD VSS clkgen_driver
xp2drv p2_n P2 P2B VDD VSS clkgen_driver

.ends clkgen


.subckt clkgen_inv A Y VDD VSS wn=0.42 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* pfets at l=0.2 throughout, because l=0.15 leaks about 80 nA/um at ff and 105 C
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv


* B drives the bottom nfet, so that a toggling A draws no current while B is low
.subckt clkgen_nand2 A B Y VDD VSS wn=0.84 wp=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2


.subckt clkgen_nor2 A B Y VDD VSS wn=0.42 wp=2
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clkgen_nor2


* A drives the top pfet, so that a toggling B or C draws no current while A is high
.subckt clkgen_nor3 A B C Y VDD VSS wn=0.42 wp=3
xpa mid1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid2 B mid1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C mid2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clkgen_nor3


* transparent while EN is high, QB and Q follow D
.subckt clkgen_latch D EN ENB QB Q VDD VSS
xinn D EN store VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinp D ENB store VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfwd store QB VDD VSS clkgen_inv wn=0.42 wp=1
xout QB Q VDD VSS clkgen_inv wn=0.42 wp=1
* weak keeper, closed while EN is low
xkeep QB keep VDD VSS clkgen_inv wn=0.42 wp=0.42
xkeepn keep ENB store VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp keep EN store VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_store store VSS 5f
.ends clkgen_latch


* non-inverting delay
* a poly rc spreads about 1.3 times from fast to slow, where a chain of gates spreads over 2 times
.subckt clkgen_delay A Y VDD VSS length=20
xin A a_n VDD VSS clkgen_inv wn=0.84 wp=2
xr a_n rc VSS sky130_fd_pr__res_high_po w=0.35 l={length}
xc VSS rc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout rc Y VDD VSS clkgen_inv wn=0.84 wp=2
cw_rc rc VSS 5f
.ends clkgen_delay


* one phase and its complement from an active-low request
* the pass gate matches the delay of the first inverter so that the two edges line up
* resize the load stage with wn and wp
.subckt clkgen_driver INB OUT OUTB VDD VSS wn=6 wp=18
xsplit INB a VDD VSS clkgen_inv wn=0.84 wp=2.5
xpassn INB VDD b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpassp INB VSS b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmida a am VDD VSS clkgen_inv wn={wn/5} wp={wp/5}
xmidb b bm VDD VSS clkgen_inv wn={wn/5} wp={wp/5}
xouta am OUT VDD VSS clkgen_inv wn={wn} wp={wp}
xoutb bm OUTB VDD VSS clkgen_inv wn={wn} wp={wp}
cw_a a VSS 5f
cw_b b VSS 5f
cw_am am VSS 10f
cw_bm bm VSS 10f
.ends clkgen_driver
