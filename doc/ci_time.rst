CI time
=======

This file is written by tools/ci_time.py from one measured run. Do not edit it by hand.

The run was ``taskset -c 0,1 bash .ci/run`` on commit 2d5b69e, with 2 cores allowed, from 2026-12-24T10:47:11Z to 2026-12-24T12:55:58Z, and it ended with status 0. /usr/bin/time counted 256.0 CPU-minutes (15235 s user and 128 s system) in 128.8 minutes of wall time.

Every quarter second the script read the CPU time of each process below the command and its working folder. Those readings add up to 255.1 CPU-minutes, 99.6% of the total. The rest is CPU time of processes that ended between two readings, and of processes whose parent had ended, which the readings cannot place.

Checks
------

==============  ===========
Check           CPU-minutes
==============  ===========
hohold cells    0.0
hohold faults   10.2
hohold spec     241.4
project root    1.3
sh_core cells   0.0
sh_core drc     0.1
sh_core faults  0.0
sh_core spec    2.0
==============  ===========

Benches
-------

Each row gives the ngspice runs of one bench, the simulated time of one run (where runs stop early, the range), the mean CPU seconds of one run and the CPU-minutes of every process of the bench. Processes that work in the project's root, such as signoff itself, make and the post scripts, are listed by command.

==============  =======================  ====  =============  ===========  ===========
Check           Bench                    Runs  Simulated us   CPU s a run  CPU-minutes
==============  =======================  ====  =============  ===========  ===========
hohold cells    cells                                                      0.0
hohold faults   starved_reference_diode  7     0.65 to 14.65  67           8.0
hohold faults   crossed_output_ties      1     4.10           118          2.0
hohold faults   single_stage_start                                         0.2
hohold spec     coverage                 102   1.80 to 5.60   44           75.2
hohold spec     thd                      4     26.50          804          53.6
hohold spec     psrr                     10    6.10           190          31.6
hohold spec     model                    21    0.65 to 14.65  79           28.1
hohold spec     bist                     13    5.60           78           16.9
hohold spec     offset                   20    1.25           32           10.5
hohold spec     wake                     3     8.70           192          9.6
hohold spec     function                 3     4.10           159          7.9
hohold spec     settle                   4     1.95           71           4.8
hohold spec     power                    1     3.05           86           1.4
hohold spec     flow                                                       1.1
hohold spec     standby                  1     1.05           15           0.3
hohold spec     logic                                                      0.2
hohold spec     stability                3     no transient   2            0.1
project root    python3                                                    1.3
project root    apt-get                                                    0.0
project root    rustc                                                      0.0
project root    http                                                       0.0
project root    sqv                                                        0.0
project root    bash                                                       0.0
project root    file                                                       0.0
project root    copy                                                       0.0
project root    make                                                       0.0
project root    time                                                       0.0
project root    sh                                                         0.0
sh_core cells   cells                                                      0.0
sh_core drc     drc                                                        0.1
sh_core faults  quad_gate_landing                                          0.0
sh_core spec    core_settle              3     1.95           40           2.0
==============  =======================  ====  =============  ===========  ===========

Figures before and after the cuts
---------------------------------

Each figure that the cuts touch, at each corner or seed, in the spec check of the run before the cuts (run B0, make test on a clean clone of commit 7ede436 on 8 cores) and of the run above. The resolution is the digit to which the results table of the README gives the figure, or for the model bench the spread given in the section CI on two cores of the design notes, and the last column says whether the figure moved by no more than that.

=========================  ============  =========  =========  ========  ===========  ======
Figure                     Run           Before     After      Moved     Resolution   Within
=========================  ============  =========  =========  ========  ===========  ======
offset.offset_mv           tt_sample_1   2.19181    2.19182    1e-05     0.01 mV      yes
offset.offset_mv           tt_sample_10  2.01741    2.01743    2e-05     0.01 mV      yes
offset.offset_mv           tt_sample_11  0.829041   0.829012   2.9e-05   0.01 mV      yes
offset.offset_mv           tt_sample_12  0.100945   0.100945   0         0.01 mV      yes
offset.offset_mv           tt_sample_13  0.0698285  0.0698292  7e-07     0.01 mV      yes
offset.offset_mv           tt_sample_14  0.141004   0.141003   1e-06     0.01 mV      yes
offset.offset_mv           tt_sample_15  1.11744    1.11745    1e-05     0.01 mV      yes
offset.offset_mv           tt_sample_16  2.88692    2.88695    3e-05     0.01 mV      yes
offset.offset_mv           tt_sample_17  3.37248    3.37247    1e-05     0.01 mV      yes
offset.offset_mv           tt_sample_18  3.12925    3.12925    0         0.01 mV      yes
offset.offset_mv           tt_sample_19  0.383872   0.38386    1.2e-05   0.01 mV      yes
offset.offset_mv           tt_sample_2   3.03594    3.03595    1e-05     0.01 mV      yes
offset.offset_mv           tt_sample_20  0.800865   0.800857   8e-06     0.01 mV      yes
offset.offset_mv           tt_sample_3   1.5476     1.54761    1e-05     0.01 mV      yes
offset.offset_mv           tt_sample_4   0.313698   0.313697   1e-06     0.01 mV      yes
offset.offset_mv           tt_sample_5   0.751748   0.751754   6e-06     0.01 mV      yes
offset.offset_mv           tt_sample_6   0.327037   0.327038   1e-06     0.01 mV      yes
offset.offset_mv           tt_sample_7   0.616926   0.616924   2e-06     0.01 mV      yes
offset.offset_mv           tt_sample_8   0.666715   0.666688   2.7e-05   0.01 mV      yes
offset.offset_mv           tt_sample_9   0.0887224  0.0887358  1.34e-05  0.01 mV      yes
bist.pass                  fast          1          1          0         0            yes
bist.pass                  slow          1          1          0         0            yes
bist.pass                  tt            1          1          0         0            yes
bist.pass                  tt_sample_1   1          1          0         0            yes
bist.pass                  tt_sample_10  1          1          0         0            yes
bist.pass                  tt_sample_2   1          1          0         0            yes
bist.pass                  tt_sample_3   1          1          0         0            yes
bist.pass                  tt_sample_4   1          1          0         0            yes
bist.pass                  tt_sample_5   1          1          0         0            yes
bist.pass                  tt_sample_6   1          1          0         0            yes
bist.pass                  tt_sample_7   1          1          0         0            yes
bist.pass                  tt_sample_8   1          1          0         0            yes
bist.pass                  tt_sample_9   1          1          0         0            yes
bist.cycles                fast          26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                slow          26.3406    26.3406    0         0.01 cycles  yes
bist.cycles                tt            26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_1   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_10  26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_2   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_3   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_4   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_5   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_6   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_7   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_8   26.3407    26.3407    0         0.01 cycles  yes
bist.cycles                tt_sample_9   26.3407    26.3407    0         0.01 cycles  yes
bist.vtcm_low_ratio        fast          0.35052    0.350506   1.4e-05   0.0001       yes
bist.vtcm_low_ratio        slow          0.354803   0.354789   1.4e-05   0.0001       yes
bist.vtcm_low_ratio        tt            0.351968   0.351956   1.2e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_1   0.35126    0.351251   9e-06     0.0001       yes
bist.vtcm_low_ratio        tt_sample_10  0.351591   0.351577   1.4e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_2   0.353655   0.35364    1.5e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_3   0.352209   0.352191   1.8e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_4   0.35073    0.350706   2.4e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_5   0.351717   0.351697   2e-05     0.0001       yes
bist.vtcm_low_ratio        tt_sample_6   0.352389   0.352376   1.3e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_7   0.353435   0.353425   1e-05     0.0001       yes
bist.vtcm_low_ratio        tt_sample_8   0.350758   0.350744   1.4e-05   0.0001       yes
bist.vtcm_low_ratio        tt_sample_9   0.35161    0.351595   1.5e-05   0.0001       yes
bist.vtcm_high_ratio       fast          0.549196   0.54921    1.4e-05   0.0001       yes
bist.vtcm_high_ratio       slow          0.546102   0.546109   7e-06     0.0001       yes
bist.vtcm_high_ratio       tt            0.548264   0.548275   1.1e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_1   0.547547   0.547556   9e-06     0.0001       yes
bist.vtcm_high_ratio       tt_sample_10  0.547569   0.547548   2.1e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_2   0.550073   0.550074   1e-06     0.0001       yes
bist.vtcm_high_ratio       tt_sample_3   0.548746   0.548762   1.6e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_4   0.547456   0.547467   1.1e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_5   0.549197   0.549225   2.8e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_6   0.548467   0.548482   1.5e-05   0.0001       yes
bist.vtcm_high_ratio       tt_sample_7   0.550647   0.550657   1e-05     0.0001       yes
bist.vtcm_high_ratio       tt_sample_8   0.547607   0.547607   0         0.0001       yes
bist.vtcm_high_ratio       tt_sample_9   0.548663   0.548676   1.3e-05   0.0001       yes
bist.difference_margin_mv  fast          75.468     75.4511    0.0169    1 mV         yes
bist.difference_margin_mv  slow          93.5349    93.5304    0.0045    1 mV         yes
bist.difference_margin_mv  tt            87.9487    87.9467    0.002     1 mV         yes
bist.difference_margin_mv  tt_sample_1   84.9385    84.9369    0.0016    1 mV         yes
bist.difference_margin_mv  tt_sample_10  80.8272    80.8272    0         1 mV         yes
bist.difference_margin_mv  tt_sample_2   78.9209    78.9207    0.0002    1 mV         yes
bist.difference_margin_mv  tt_sample_3   74.3208    74.3223    0.0015    1 mV         yes
bist.difference_margin_mv  tt_sample_4   90.3191    90.319     0.0001    1 mV         yes
bist.difference_margin_mv  tt_sample_5   81.2804    81.2695    0.0109    1 mV         yes
bist.difference_margin_mv  tt_sample_6   77.3789    77.3735    0.0054    1 mV         yes
bist.difference_margin_mv  tt_sample_7   75.4217    75.4044    0.0173    1 mV         yes
bist.difference_margin_mv  tt_sample_8   91.9864    91.977     0.0094    1 mV         yes
bist.difference_margin_mv  tt_sample_9   95.2765    95.2806    0.0041    1 mV         yes
bist.common_margin_mv      fast          298.897    298.896    0.001     1 mV         yes
bist.common_margin_mv      slow          281.885    281.922    0.037     1 mV         yes
bist.common_margin_mv      tt            307.588    307.602    0.014     1 mV         yes
bist.common_margin_mv      tt_sample_1   250.234    250.444    0.21      1 mV         yes
bist.common_margin_mv      tt_sample_10  292.187    292.108    0.079     1 mV         yes
bist.common_margin_mv      tt_sample_2   303.712    303.69     0.022     1 mV         yes
bist.common_margin_mv      tt_sample_3   290.237    290.214    0.023     1 mV         yes
bist.common_margin_mv      tt_sample_4   298.368    298.348    0.02      1 mV         yes
bist.common_margin_mv      tt_sample_5   294.811    294.996    0.185     1 mV         yes
bist.common_margin_mv      tt_sample_6   328.314    328.521    0.207     1 mV         yes
bist.common_margin_mv      tt_sample_7   323.672    323.643    0.029     1 mV         yes
bist.common_margin_mv      tt_sample_8   320.781    320.806    0.025     1 mV         yes
bist.common_margin_mv      tt_sample_9   267.152    267.355    0.203     1 mV         yes
bist.common_peak_mv        fast          31.6578    31.6608    0.003     0.1 mV       yes
bist.common_peak_mv        slow          27.2576    27.2124    0.0452    0.1 mV       yes
bist.common_peak_mv        tt            25.3818    25.4026    0.0208    0.1 mV       yes
bist.common_peak_mv        tt_sample_1   31.608     31.6081    0.0001    0.1 mV       yes
bist.common_peak_mv        tt_sample_10  24.3708    24.3704    0.0004    0.1 mV       yes
bist.common_peak_mv        tt_sample_2   36.4336    36.4339    0.0003    0.1 mV       yes
bist.common_peak_mv        tt_sample_3   25.8081    25.8101    0.002     0.1 mV       yes
bist.common_peak_mv        tt_sample_4   34.2932    34.2922    0.001     0.1 mV       yes
bist.common_peak_mv        tt_sample_5   31.5366    31.5451    0.0085    0.1 mV       yes
bist.common_peak_mv        tt_sample_6   26.0191    26.0206    0.0015    0.1 mV       yes
bist.common_peak_mv        tt_sample_7   23.481     23.4843    0.0033    0.1 mV       yes
bist.common_peak_mv        tt_sample_8   23.289     23.2896    0.0006    0.1 mV       yes
bist.common_peak_mv        tt_sample_9   28.7625    28.765     0.0025    0.1 mV       yes
bist.ivcm_ua               fast          3.06642    3.06642    0         0.01 uA      yes
bist.ivcm_ua               slow          1.76146    1.76147    1e-05     0.01 uA      yes
bist.ivcm_ua               tt            2.36203    2.36203    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_1   2.36107    2.36107    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_10  2.36165    2.36165    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_2   2.36096    2.36096    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_3   2.3634     2.3634     0         0.01 uA      yes
bist.ivcm_ua               tt_sample_4   2.3601     2.3601     0         0.01 uA      yes
bist.ivcm_ua               tt_sample_5   2.36147    2.36147    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_6   2.36176    2.36176    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_7   2.36024    2.36024    0         0.01 uA      yes
bist.ivcm_ua               tt_sample_8   2.363      2.363      0         0.01 uA      yes
bist.ivcm_ua               tt_sample_9   2.36215    2.36215    0         0.01 uA      yes
model.thd_dbc              fast          -89.5      -89.43     0.07      0.2 dB       yes
model.thd_dbc              slow          -69.31     -69.31     0         0.2 dB       yes
model.thd_dbc              tt            -86.74     -86.61     0.13      0.2 dB       yes
model.transistor_thd_dbc   fast          -89.76     -89.88     0.12      0.5 dB       yes
model.transistor_thd_dbc   slow          -69.3      -69.18     0.12      0.5 dB       yes
model.transistor_thd_dbc   tt            -86.3      -86.3      0         0.5 dB       yes
model.thd_error_db         fast          0.2559     0.3566     0.101     0.5 dB       yes
model.thd_error_db         slow          0.01345    0.006823   0.00663   0.5 dB       yes
model.thd_error_db         tt            0.4397     0.2225     0.217     0.5 dB       yes
coverage.detected_pct      tt            40.35      40.35      0         0 %          yes
=========================  ============  =========  =========  ========  ===========  ======

The coverage campaign missed 68 faults before and 68 after.
Both runs missed the same faults.
