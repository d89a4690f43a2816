CI time
=======

This file is written by tools/ci_time.py from one measured run. Do not edit it by hand.

The run was ``taskset -c 0,1 bash .ci/run`` on commit 5839f41, with 2 cores allowed, from 2026-12-24T23:43:12Z to 2026-12-25T01:23:45Z, and it ended with status 0. /usr/bin/time counted 193.3 CPU-minutes (11481 s user and 118 s system) in 100.5 minutes of wall time.

Every quarter second the script read the CPU time of each process below the command and its working folder. Those readings add up to 192.2 CPU-minutes, 99.4% of the total. The rest is CPU time of processes that ended between two readings, and of processes whose parent had ended, which the readings cannot place.

Checks
------

==============  ===========
Check           CPU-minutes
==============  ===========
hohold cells    0.0
hohold faults   8.9
hohold spec     179.7
project root    1.3
sh_core cells   0.0
sh_core drc     0.1
sh_core faults  0.0
sh_core spec    2.1
==============  ===========

Benches
-------

Each row gives the ngspice runs of one bench, the simulated time of one run (where runs stop early, the range), the mean CPU seconds of one run and the CPU-minutes of every process of the bench. Processes that work in the project's root, such as signoff itself, make and the post scripts, are listed by command.

==============  =======================  ====  =============  ===========  ===========
Check           Bench                    Runs  Simulated us   CPU s a run  CPU-minutes
==============  =======================  ====  =============  ===========  ===========
hohold cells    cells                                                      0.0
hohold faults   starved_reference_diode  7     0.65 to 10.65  61           7.3
hohold faults   crossed_output_ties      1     4.10           75           1.3
hohold faults   single_stage_start                                         0.3
hohold spec     coverage                 102   1.80 to 5.60   39           66.2
hohold spec     thd                      4     26.50          401          26.7
hohold spec     model                    21    0.65 to 10.65  67           23.8
hohold spec     bist                     13    5.60           98           21.3
hohold spec     psrr                     10    2.70           65           10.9
hohold spec     offset                   20    1.25           32           10.5
hohold spec     wake                     3     8.70           201          10.1
hohold spec     settle                   4     1.95           58           3.9
hohold spec     function                 3     4.10           69           3.4
hohold spec     flow                                                       1.6
hohold spec     power                    1     3.05           45           0.8
hohold spec     logic                                                      0.3
hohold spec     standby                  1     1.05           13           0.2
hohold spec     stability                3     no transient   2            0.1
project root    python3                                                    1.3
project root    apt-get                                                    0.0
project root    rustc                                                      0.0
project root    bash                                                       0.0
project root    make                                                       0.0
project root    time                                                       0.0
project root    sh                                                         0.0
project root    iverilog                                                   0.0
project root    ivl                                                        0.0
sh_core cells   cells                                                      0.0
sh_core drc     drc                                                        0.1
sh_core faults  quad_gate_landing                                          0.0
sh_core spec    core_settle              3     1.95           43           2.1
==============  =======================  ====  =============  ===========  ===========

Figures before and after the cuts
---------------------------------

Each figure that the cuts touch, at each corner or seed, in the spec check of the run before the cuts (run B1, the touched benches on commit 46a4c2a) and of the run above. The resolution is the digit to which the results table of the README gives the figure, or for the model bench and psrr the spread given in the section CI on two cores of the design notes, and the last column says whether the figure moved by no more than that.

=========================  =============  ========  ========  ========  ===========  ======
Figure                     Run            Before    After     Moved     Resolution   Within
=========================  =============  ========  ========  ========  ===========  ======
thd.thd_dbc                fast           -89.7569  -89.7982  0.0413    0.1 dB       yes
thd.thd_dbc                fast_vdd_1.62  -77.514   -77.516   0.002     0.1 dB       yes
thd.thd_dbc                slow           -69.2984  -69.3192  0.0208    0.1 dB       yes
thd.thd_dbc                tt             -86.3003  -86.2215  0.0788    0.1 dB       yes
psrr.rejection_db          tt_sample_1    80.4704   80.3547   0.116     0.63 dB      yes
psrr.rejection_db          tt_sample_10   73.1445   73.1845   0.04      0.63 dB      yes
psrr.rejection_db          tt_sample_2    95.7875   95.913    0.126     0.63 dB      yes
psrr.rejection_db          tt_sample_3    90.0188   90.0643   0.0455    0.63 dB      yes
psrr.rejection_db          tt_sample_4    87.8302   87.7614   0.0688    0.63 dB      yes
psrr.rejection_db          tt_sample_5    92.7842   92.9737   0.189     0.63 dB      yes
psrr.rejection_db          tt_sample_6    82.2676   82.349    0.0814    0.63 dB      yes
psrr.rejection_db          tt_sample_7    81.4996   81.4917   0.0079    0.63 dB      yes
psrr.rejection_db          tt_sample_8    83.5682   84.0733   0.505     0.63 dB      yes
psrr.rejection_db          tt_sample_9    75.9577   75.9548   0.0029    0.63 dB      yes
function.error_mv          fast           2.16548   2.16538   0.0001    0.01 mV      yes
function.error_mv          slow           1.74563   1.75174   0.00611   0.01 mV      yes
function.error_mv          tt             1.87845   1.87838   7e-05     0.01 mV      yes
function.cm_error_mv       fast           1.40813   1.40809   4e-05     0.01 mV      yes
function.cm_error_mv       slow           0.868001  0.86817   0.000169  0.01 mV      yes
function.cm_error_mv       tt             1.09638   1.09636   2e-05     0.01 mV      yes
power.iactive_ma           tt             0.495211  0.495212  1e-06     0.001 mA     yes
bist.pass                  fast           1         1         0         0            yes
bist.pass                  slow           1         1         0         0            yes
bist.pass                  tt             1         1         0         0            yes
bist.pass                  tt_sample_1    1         1         0         0            yes
bist.pass                  tt_sample_10   1         1         0         0            yes
bist.pass                  tt_sample_2    1         1         0         0            yes
bist.pass                  tt_sample_3    1         1         0         0            yes
bist.pass                  tt_sample_4    1         1         0         0            yes
bist.pass                  tt_sample_5    1         1         0         0            yes
bist.pass                  tt_sample_6    1         1         0         0            yes
bist.pass                  tt_sample_7    1         1         0         0            yes
bist.pass                  tt_sample_8    1         1         0         0            yes
bist.pass                  tt_sample_9    1         1         0         0            yes
bist.cycles                fast           26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                slow           26.3406   26.3406   0         0.01 cycles  yes
bist.cycles                tt             26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_1    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_10   26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_2    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_3    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_4    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_5    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_6    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_7    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_8    26.3407   26.3407   0         0.01 cycles  yes
bist.cycles                tt_sample_9    26.3407   26.3407   0         0.01 cycles  yes
bist.vtcm_low_ratio        fast           0.350506  0.350506  0         0.0001       yes
bist.vtcm_low_ratio        slow           0.354789  0.354789  0         0.0001       yes
bist.vtcm_low_ratio        tt             0.351956  0.351956  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_1    0.351251  0.351251  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_10   0.351577  0.351577  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_2    0.35364   0.35364   0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_3    0.352191  0.352191  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_4    0.350706  0.350706  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_5    0.351697  0.351697  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_6    0.352376  0.352376  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_7    0.353425  0.353425  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_8    0.350744  0.350744  0         0.0001       yes
bist.vtcm_low_ratio        tt_sample_9    0.351595  0.351595  0         0.0001       yes
bist.vtcm_high_ratio       fast           0.54921   0.54921   0         0.0001       yes
bist.vtcm_high_ratio       slow           0.546109  0.546109  0         0.0001       yes
bist.vtcm_high_ratio       tt             0.548275  0.548275  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_1    0.547556  0.547556  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_10   0.547548  0.547548  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_2    0.550074  0.550074  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_3    0.548762  0.548762  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_4    0.547467  0.547467  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_5    0.549225  0.549225  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_6    0.548482  0.548482  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_7    0.550657  0.550657  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_8    0.547607  0.547607  0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_9    0.548676  0.548676  0         0.0001       yes
bist.difference_margin_mv  fast           75.4511   75.4511   0         1 mV         yes
bist.difference_margin_mv  slow           93.5304   93.5304   0         1 mV         yes
bist.difference_margin_mv  tt             87.9467   87.9467   0         1 mV         yes
bist.difference_margin_mv  tt_sample_1    84.9369   84.9369   0         1 mV         yes
bist.difference_margin_mv  tt_sample_10   80.8272   80.8272   0         1 mV         yes
bist.difference_margin_mv  tt_sample_2    78.9207   78.9207   0         1 mV         yes
bist.difference_margin_mv  tt_sample_3    74.3223   74.3223   0         1 mV         yes
bist.difference_margin_mv  tt_sample_4    90.319    90.319    0         1 mV         yes
bist.difference_margin_mv  tt_sample_5    81.2695   81.2695   0         1 mV         yes
bist.difference_margin_mv  tt_sample_6    77.3735   77.3735   0         1 mV         yes
bist.difference_margin_mv  tt_sample_7    75.4044   75.4044   0         1 mV         yes
bist.difference_margin_mv  tt_sample_8    91.977    91.977    0         1 mV         yes
bist.difference_margin_mv  tt_sample_9    95.2806   95.2806   0         1 mV         yes
bist.common_margin_mv      fast           298.896   298.896   0         1 mV         yes
bist.common_margin_mv      slow           281.922   281.922   0         1 mV         yes
bist.common_margin_mv      tt             307.602   307.602   0         1 mV         yes
bist.common_margin_mv      tt_sample_1    250.444   250.444   0         1 mV         yes
bist.common_margin_mv      tt_sample_10   292.108   292.108   0         1 mV         yes
bist.common_margin_mv      tt_sample_2    303.69    303.69    0         1 mV         yes
bist.common_margin_mv      tt_sample_3    290.214   290.214   0         1 mV         yes
bist.common_margin_mv      tt_sample_4    298.348   298.348   0         1 mV         yes
bist.common_margin_mv      tt_sample_5    294.996   294.996   0         1 mV         yes
bist.common_margin_mv      tt_sample_6    328.521   328.521   0         1 mV         yes
bist.common_margin_mv      tt_sample_7    323.643   323.643   0         1 mV         yes
bist.common_margin_mv      tt_sample_8    320.806   320.806   0         1 mV         yes
bist.common_margin_mv      tt_sample_9    267.355   267.355   0         1 mV         yes
bist.common_peak_mv        fast           31.6608   31.6608   0         0.1 mV       yes
bist.common_peak_mv        slow           27.2124   27.2124   0         0.1 mV       yes
bist.common_peak_mv        tt             25.4026   25.4026   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_1    31.6081   31.6081   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_10   24.3704   24.3704   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_2    36.4339   36.4339   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_3    25.8101   25.8101   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_4    34.2922   34.2922   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_5    31.5451   31.5451   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_6    26.0206   26.0206   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_7    23.4843   23.4843   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_8    23.2896   23.2896   0         0.1 mV       yes
bist.common_peak_mv        tt_sample_9    28.765    28.765    0         0.1 mV       yes
bist.ivcm_ua               fast           3.06642   3.06642   0         0.01 uA      yes
bist.ivcm_ua               slow           1.76147   1.76147   0         0.01 uA      yes
bist.ivcm_ua               tt             2.36203   2.36203   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_1    2.36107   2.36107   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_10   2.36165   2.36165   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_2    2.36096   2.36096   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_3    2.3634    2.3634    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_4    2.3601    2.3601    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_5    2.36147   2.36147   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_6    2.36176   2.36176   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_7    2.36024   2.36024   0         0.01 uA      yes
bist.ivcm_ua               tt_sample_8    2.363     2.363     0         0.01 uA      yes
bist.ivcm_ua               tt_sample_9    2.36215   2.36215   0         0.01 uA      yes
model.thd_dbc              fast           -89.43    -89.43    0         0.2 dB       yes
model.thd_dbc              slow           -69.31    -69.31    0         0.2 dB       yes
model.thd_dbc              tt             -86.61    -86.61    0         0.2 dB       yes
model.transistor_thd_dbc   fast           -89.88    -90.02    0.14      0.5 dB       yes
model.transistor_thd_dbc   slow           -69.18    -69.07    0.11      0.5 dB       yes
model.transistor_thd_dbc   tt             -86.3     -86.22    0.08      0.5 dB       yes
model.thd_error_db         fast           0.3566    0.4045    0.0479    0.5 dB       yes
model.thd_error_db         slow           0.006823  0.0118    0.00498   0.5 dB       yes
model.thd_error_db         tt             0.2225    0.2244    0.0019    0.5 dB       yes
coverage.detected_pct      tt             40.35     40.35     0         0 %          yes
=========================  =============  ========  ========  ========  ===========  ======

The coverage campaign missed 68 faults before and 68 after.
Both runs missed the same faults.
