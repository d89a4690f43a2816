hohold datasheet hold bench
.include benches/harness.spice
.include spice/hohold.spice

* full-scale input, four normal periods, then one hold stretched to 500 ns
vsupply vdd_in 0 {vdd}
vinp inp_in 0 1.25
vinn inn_in 0 0.55
vclk clk_in 0 pwl(0 0 0.1n 0 0.3n {vdd} 100.1n {vdd} 100.3n 0 200.1n 0 200.3n {vdd} 300.1n {vdd} 300.3n 0
+ 400.1n 0 400.3n {vdd} 500.1n {vdd} 500.3n 0 600.1n 0 600.3n {vdd} 700.1n {vdd} 700.3n 0
+ 800.1n 0 800.3n {vdd} 900.1n {vdd} 900.3n 0 1.4u 0)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save v(xbench.clk) v(xbench.xdut.p1e) v(xbench.xdut.p2) v(outp) v(outn)
* 50 ps steps, saved from the last sample phase on
tran 0.02n 1.4u 0.78u 0.05n
let clk = v(xbench.clk)
let p1e = v(xbench.xdut.p1e)
let p2 = v(xbench.xdut.p2)
let outp = v(outp)
let outn = v(outn)
let out = v(outp) - v(outn)

* read 90 ns after the last CLK falling edge at 900.2 ns, against the end of the hold
meas tran held find out at=990.2n
meas tran final find out at=1390.2n
let error_mv = 1e3*abs(held - final)
let final_mv = 1e3*final
echo "error_mv = $&error_mv"
echo "final_mv = $&final_mv"
set wr_singlescale
set wr_vecnames
wrdata hold.txt clk p1e p2 outp outn out
.endc
.end
