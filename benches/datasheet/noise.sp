hohold datasheet noise bench
.csparam supply={vdd}

* supply, reference current and levels from the bias block
vsupply vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
vpd pd 0 0
xbias vdd 0 iref pd vbn vbp vcmi bias
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* switch phases, hold state
vp1n p1n 0 0
vp1nb p1nb 0 {vdd}
vp1t p1t 0 0
vp1tb p1tb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* inputs through the source resistance, stimulus off
vinp inp_in 0 dc 0.9 ac 1
vinn inn_in 0 0.9
rinp inp_in inp 200
rinn inn_in inn 200
vtcm vtcm 0 0

* core with its loops closed as the macro closes them
xcore vdd 0 inp inn vtcm outp outn outp outn cmc cmc vcmi vcm vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cw_outp outp 0 20f
cw_outn outn 0 20f

* differential voltage across the two hold capacitors, top plate minus bottom plate
bsampled sampled 0 v = v(xcore.xp) - v(xcore.xflip.bp) - v(xcore.xn) + v(xcore.xflip.bn)

* one poly unit of the sense string beside an ideal resistor of its value, for their thermal noise
vunit unit_source 0 dc 0 ac 1
xunit unit_source unit 0 sky130_fd_pr__res_high_po_0p35 l=50
runit unit 0 1t
videal ideal_source 0 dc 0 ac 1
rideal ideal_source ideal 100k
rideal_load ideal 0 1t
vmeasure measure_source 0 1
xmeasure measure_source 0 0 sky130_fd_pr__res_high_po_0p35 l=50

* KLU gives wrong noise, so this deck uses the sparse solver.
.options sparse

.control
set num_threads=1

* differential output noise in hold
noise v(outp,outn) vinp dec 20 1k 10g
let hold_output_uv = 1e6*noise2.onoise_total
echo "hold_output_uv = $&hold_output_uv"
setplot noise1
set wr_singlescale
set wr_vecnames
let density = onoise_spectrum
wrdata noise_hold.txt density

* charge noise left on the hold capacitors when S2 opens
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1n dc = $&supply
alter vp1nb dc = 0
alter vp1e dc = $&supply
alter vp1eb dc = 0
noise v(sampled) vinp dec 20 1k 100g
let sampled_uv = 1e6*noise4.onoise_total
echo "sampled_uv = $&sampled_uv"

* poly unit against an ideal resistor of the same value
op
let unit_ohm = -1/i(vmeasure)
echo "unit_ohm = $&unit_ohm"
alter rideal = $&unit_ohm
noise v(unit) vunit lin 3 1k 3k
noise v(ideal) videal lin 3 1k 3k
let unit_density = mean(noise5.onoise_spectrum)
let ideal_density = mean(noise7.onoise_spectrum)
let unit_noise_ratio = unit_density/ideal_density
let unit_density_nv = 1e9*unit_density
echo "unit_density_nv = $&unit_density_nv"
echo "unit_noise_ratio = $&unit_noise_ratio"
.endc
.end
