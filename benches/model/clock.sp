hohold model fit, clock generator edges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/harness.spice
.include spice/hohold.spice

* the macro as every bench places it, the analyzer off and its latch cleared
vsupply vdd_in 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

* quiet input
vinp inp_in 0 0.9
vinn inn_in 0 0.9

.control
set num_threads=1
save v(xbench.clk) v(xbench.xdut.p1e) v(xbench.xdut.p2)
tran 0.02n 0.65u 0 0.05n
let clk = v(xbench.clk)
let p1e = v(xbench.xdut.p1e)
let p2 = v(xbench.xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata clock.txt clk p1e p2
.endc
.end
