hohold stability bench
.csparam supply={vdd}

* supply, reference current and levels from the bias block
vsupply vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
vpd pd 0 0
xbias vdd 0 iref pd vbn vbp vcmi bias
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* switch phases, hold state to start with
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
vinp inp_in 0 0.9
vinn inn_in 0 0.9
rinp inp_in inp 200
rinn inn_in inn 200
vtcm vtcm 0 0

* core opened at its loop-break ports; xp is the top plate of the INP capacitor
xcore vdd 0 inp inn vtcm outp outn oa_p oa_n cmo cmc vcmi vcm vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* top-level wiring of the outputs and the analyzer's switches
cw_outp outp 0 20f
cw_outn outn 0 20f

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

* common-mode loop in sample
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1n dc = $&supply
alter vp1nb dc = 0
alter vp1e dc = $&supply
alter vp1eb dc = 0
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
let cms_break = -1 / (1 - 1 / (2 * (ac9.i(vprobec) * v(cmo) - ac9.v(cmo) * i(vprobec)) + ac9.v(cmo) + i(vprobec)))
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
