core loop gains and margins in hold and in sample
.include benches/unit/fixture.spice
.csparam supply={vdd}

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* inputs at their common mode, CLK held low for the hold phase
vinp inp_in 0 0.9
vinn inn_in 0 0.9
vclk clk_in 0 0
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}

xbias vdd pd vbn vbp vcmi unit_bias
xfixture vdd vdd vdd inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn oa_p oa_n cmo cmc unit_core

* the clock generator's test-mode latch is closed in the sample phase, so its state is given
.nodeset v(xfixture.xclock.tmb)={vdd}

* loop probes (Tian), driven side first
vprobep oa_p outp dc 0 ac 0
iprobep 0 oa_p dc 0 ac 0
vproben oa_n outn dc 0 ac 0
iproben 0 oa_n dc 0 ac 0
vprobec cmo cmc dc 0 ac 0
iprobec 0 cmo dc 0 ac 0

.control
set num_threads=1

* differential loop in hold
alter vprobep acmag = 1
alter vproben acmag = -1
ac dec 20 1k 2g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec 20 1k 2g

* common-mode loop in hold, at the OTA outputs
alter iprobep acmag = 0
alter iproben acmag = 0
alter vprobep acmag = 1
alter vproben acmag = 1
ac dec 20 1k 2g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 20 1k 2g

* common-mode loop in hold, at the CMFB output
alter iprobep acmag = 0
alter iproben acmag = 0
alter vprobec acmag = 1
ac dec 20 1k 2g
alter vprobec acmag = 0
alter iprobec acmag = 1
ac dec 20 1k 2g
alter iprobec acmag = 0

* the same two common-mode loops in the sample phase, CLK held high
alter vclk dc = $&supply
op
* sample phase as the clock generator sets it: P1 and P1N high, P2 low
let sample_phases_ok = (v(xfixture.p1) gt 0.9*supply) and (v(xfixture.p1n) gt 0.9*supply) and (v(xfixture.p2) lt 0.1*supply)
echo "sample_phases_ok = $&sample_phases_ok"
alter vprobep acmag = 1
alter vproben acmag = 1
ac dec 20 1k 2g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 20 1k 2g
alter iprobep acmag = 0
alter iproben acmag = 0
alter vprobec acmag = 1
ac dec 20 1k 2g
alter vprobec acmag = 0
alter iprobec acmag = 1
ac dec 20 1k 2g

* return ratios from the half-circuit quantities
let dmv_x = (ac1.v(oa_p) - ac1.v(oa_n)) / 2
let dmv_i = (ac1.i(vprobep) - ac1.i(vproben)) / 2
let dmi_x = (ac2.v(oa_p) - ac2.v(oa_n)) / 2
let dmi_i = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let dm = -1 / (1 - 1 / (2 * (dmv_i * dmi_x - dmv_x * dmi_i) + dmv_x + dmi_i))
let chv_x = (ac3.v(oa_p) + ac3.v(oa_n)) / 2
let chv_i = (ac3.i(vprobep) + ac3.i(vproben)) / 2
let chi_x = (ac4.v(oa_p) + ac4.v(oa_n)) / 2
let chi_i = (ac4.i(vprobep) + ac4.i(vproben)) / 2
let cmh = -1 / (1 - 1 / (2 * (chv_i * chi_x - chv_x * chi_i) + chv_x + chi_i))
let cmh_break = -1 / (1 - 1 / (2 * (ac5.i(vprobec) * ac6.v(cmo) - ac5.v(cmo) * ac6.i(vprobec)) + ac5.v(cmo) + ac6.i(vprobec)))
let csv_x = (ac7.v(oa_p) + ac7.v(oa_n)) / 2
let csv_i = (ac7.i(vprobep) + ac7.i(vproben)) / 2
let csi_x = (ac8.v(oa_p) + ac8.v(oa_n)) / 2
let csi_i = (ac8.i(vprobep) + ac8.i(vproben)) / 2
let cms = -1 / (1 - 1 / (2 * (csv_i * csi_x - csv_x * csi_i) + csv_x + csi_i))
let cms_break = -1 / (1 - 1 / (2 * (ac9.i(vprobec) * ac10.v(cmo) - ac9.v(cmo) * ac10.i(vprobec)) + ac9.v(cmo) + ac10.i(vprobec)))
let dm_re = real(dm)
let dm_im = imag(dm)
let cmh_re = real(cmh)
let cmh_im = imag(cmh)
let cms_re = real(cms)
let cms_im = imag(cms)
let cmhb_re = real(cmh_break)
let cmhb_im = imag(cmh_break)
let cmsb_re = real(cms_break)
let cmsb_im = imag(cms_break)
set wr_singlescale
set wr_vecnames
wrdata stability.txt dm_re dm_im cmh_re cmh_im cms_re cms_im cmhb_re cmhb_im cmsb_re cmsb_im
.endc
.end
