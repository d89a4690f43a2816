hohold function bench
.include benches/harness.spice
.include spice/hohold.spice

vsupply vdd_in 0 {vdd}
vinp inp_in 0 sin(0.9 0.35 507.8125k)
vinn inn_in 0 sin(0.9 -0.35 507.8125k)
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn) v(xbench.inp) v(xbench.inn) v(xbench.xdut.p1e)
tran 0.1n 4.1u 0 0.5n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
let in = v(xbench.inp) - v(xbench.inn)
let cm = (v(outp) + v(outn)) / 2
let p1e = v(xbench.xdut.p1e)
set wr_singlescale
set wr_vecnames
wrdata function.txt clk out in p1e cm
.endc
.end
