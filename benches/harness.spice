.subckt harness vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail

* supply and reference current
rsupply vdd_in vdd 0.5
iref 0 iref 10u
rref iref 0 10meg

* output common-mode reference, quiet and referred to VSS
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* source impedances
rinp inp_in inp 200
rinn inn_in inn 200
rclk clk_in clk 50
rpd pd_in pd 100
rtm tm_in tm 100
rtmc tmc_in tmc 100
rclr clr_in clr 100

xdut vdd 0 inp inn outp outn vcm iref clk pd tm tmc clr fail hohold

* next-stage load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends harness
