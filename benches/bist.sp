hohold bist bench
.include benches/harness.spice
.include spice/hohold.spice

* full-scale DC input still driven during the self-test
vsupply vdd_in 0 {vdd}
vinp inp_in 0 1.25
vinn inn_in 0 0.55
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

* processor side: reset, then start held as a level from an unrelated edge
vrstn rstn 0 pwl(0 0 150n 0 150.2n {vdd})
vstart start 0 pwl(0 0 333n 0 333.2n {vdd})

* sequencer in Icarus
aclock [clk_in rstn start fail] [clock_bit reset_bit start_bit fail_bit] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
asequencer [clock_bit reset_bit start_bit fail_bit] [tm_bit tmc_bit clr_bit done_bit pass_bit] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist_seq.vvp"]
alevels [tm_bit tmc_bit clr_bit done_bit pass_bit] [tm_logic tmc_logic clr_logic done pass] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* the sequencer's outputs reach the macro through kit cells on its supply
xbuffer_tm tm_logic 0 0 vdd vdd tm_in sky130_fd_sc_hd__buf_2
xbuffer_tmc tmc_logic 0 0 vdd vdd tmc_in sky130_fd_sc_hd__buf_2
xbuffer_clr clr_logic 0 0 vdd vdd clr_in sky130_fd_sc_hd__buf_2

* done as a share of the supply, which ends the run once the result is out
bdone done_share 0 v=v(done)/v(vdd)

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn) v(xbench.vcm) v.xbench.vcm#branch v(done) v(done_share) v(pass) v(fail) v(xbench.tm) v(xbench.tmc) v(xbench.clr) v(xbench.xdut.vtcm) v(vdd) v(start)
save v(xbench.xdut.xanalyzer.xh) v(xbench.xdut.xanalyzer.yh) v(xbench.xdut.xanalyzer.xl) v(xbench.xdut.xanalyzer.yl)
save v(xbench.xdut.xanalyzer.chp) v(xbench.xdut.xanalyzer.chn) v(xbench.xdut.xanalyzer.clp) v(xbench.xdut.xanalyzer.cln)
* The self-test is judged by latched results with margins of tens of mV, so this
* bench runs at the default tolerance with a 5 ns step limit, which moves its
* margins by less than 0.1 mV against 1 ns and takes a fifth fewer time points.
option reltol=1e-3
stop when v(done_share) > 0.95
tran 0.2n 7u 0 5n
let clk = v(xbench.clk)
let outp = v(outp)
let outn = v(outn)
let done = v(done)
let pass = v(pass)
let fail = v(fail)
let tm = v(xbench.tm)
let tmc = v(xbench.tmc)
let clr = v(xbench.clr)
let vtcm = v(xbench.xdut.vtcm)
let vdd = v(vdd)
let start = v(start)
let vcm = v(xbench.vcm)
let ivcm = i(v.xbench.vcm)
let difference_high = v(xbench.xdut.xanalyzer.yh) - v(xbench.xdut.xanalyzer.xh)
let difference_low = v(xbench.xdut.xanalyzer.yl) - v(xbench.xdut.xanalyzer.xl)
let common_high = v(xbench.xdut.xanalyzer.chp) - v(xbench.xdut.xanalyzer.chn)
let common_low = v(xbench.xdut.xanalyzer.cln) - v(xbench.xdut.xanalyzer.clp)
set wr_singlescale
set wr_vecnames
wrdata bist.txt clk outp outn vcm ivcm done pass fail tm tmc clr vtcm vdd start difference_high difference_low common_high common_low
.endc
.end
