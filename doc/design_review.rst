Design review
=============

The plan of hohold was reviewed before design work by reviewers who had no part in it and had only the specification and the plan. They worked concrete cases through it by hand and reported the faults below, each with its failing case. The plan was fixed before the circuits were drawn. Later findings against the plan are added to the same table with the case that shows them. When the output common mode moved from 4/9 VDD to the new VCM input, the changed plan was reviewed again in the same way by a reviewer who had no part in the change, and R18 to R23 are that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In test mode a pfet_01v8 with its gate at VSS cannot pull VTCM below its threshold, so the 0.3 VDD stimulus level was unreachable and both levels sat near 1.2 V at the slow corner. The OTA input in hold then fell to 0.74 V and a fault-free macro failed.
     - serious
     - VTCM comes from a res_high_po divider whose upper leg is switched by PMOS devices with their sources at VDD, giving 0.35 and 0.55 VDD.
     - bist bench (rows bist and bist_mc), which prints both levels as ratios of VDD
   * - R2
     - At the slow corner the CMFB error amplifier saw VOCM (0.72 V) at its inputs, which leaves an NMOS pair about 20 mV of tail headroom. The CM loop gain collapsed and the outputs could stay at VSS after power-down release.
     - serious
     - The sense node is lifted halfway to VDD and compared with the 13/18 VDD tap, so the pair sits near 1.17 V at 1.62 V. Since the fix of R13 the reference is VCM lifted by an identical divider, near 1.21 V at 1.62 V.
     - stability bench (row stability_cm), wake bench starting from outputs at VSS (row wake)
   * - R3
     - The analyzer's input pair had no headroom at VOCM, and a single MOS output compared with ratiometric thresholds tripped at levels that moved with the threshold voltage, so a fault-free macro read FAIL at slow and fast.
     - serious
     - The analyzer inputs are lifted like the CMFB's, and the difference and the common mode each have a window comparator with ratiometric thresholds, ORed into the SR latch.
     - bist bench (rows bist and bist_mc), which prints the least margin to each window
   * - R4
     - With the old stimulus levels the output common mode jumped by about 50 mV when S3 closed. Together with an offset near 8 mV this left the single combined window 0 to 10% of margin over 10 seeds.
     - serious
     - Separate windows of about 30 mV on the difference and 150 mV on the common mode, and a smaller stimulus step that halves the jump.
     - bist bench (row bist_mc)
   * - R5
     - At the slow corner, filters with a 200 kHz corner were 5% short at 3 us after power-down release, which dropped the OTA input to 0.94 V and moved the first held value by about 0.9 mV.
     - serious
     - A fast-start pulse of about 1 us after PD falls bypasses the filter resistors. The filtered taps and the pulse were removed with the fix of R13, since the output common mode now comes from the VCM input and VCMI has no filter resistor.
     - wake bench (row wake) with a full-scale DC input
   * - R6
     - The offset budget of the plan gave a 14% chance that the worst of 20 seeds exceeded 8 mV, because the folding sources carry more transconductance than the input pair.
     - serious
     - Output standard deviation budgeted at 2 mV, with at least 40 um2 per input device and 100 um2 per folding source and cascode sink.
     - offset bench (row offset), stability bench (row stability_dm)
   * - R7
     - The test stimulus was tied to the input pins, so a driven sine made a good macro fail and a driven DC input cut the stimulus step to 1 or 2%.
     - serious
     - S1 is two gates into each bottom plate, S1n from the pin and S1t from VTCM, so the pins may stay driven during the self-test.
     - bist bench, which keeps a full-scale DC input driven through 200 ohm; coverage bench, which prints the S1n misses
   * - R8
     - A serial coverage campaign of about 70 transistor runs took 41 to 82 minutes, past the 30-minute aim of CI.
     - serious
     - The coverage command spreads its faults over the cores and stops each run at the first latched FAIL. Planted faults aim at short benches.
     - CI timing, recorded in the README
   * - R9
     - The settling budget let each output slew at the whole tail current and left the CMFB capacitors and switch junctions out of the load.
     - minor
     - Budget corrected to about 40 ns at the slow corner, within the 90 ns limit.
     - settle bench (row settle)
   * - R10
     - The sense resistors cap the loaded gain near 51 to 57 dB, and the noise estimate left out the folding sources and sinks.
     - minor
     - Figures corrected. The gain error is linear and stays within the function row.
     - function and thd benches (rows function and thd)
   * - R11
     - With 3% stimulus tolerance the OTA input in hold reached 0.914 V at the slow corner, at the floor of the input pair.
     - minor
     - Stimulus levels within 1% of VDD from matched resistor units.
     - bist bench, which prints both levels
   * - R12
     - Each sample phase S2 recharges both top plates from VCMI + VOCM - 0.9 V back to VCMI, about 2 uA of pulsed average current at 1.62 V. The plan's filtered 10 uA ladder tap, about 130 kohm with its filter resistor, sags by more than 100 mV and starves the OTA input pair at the slow corner. Found while sizing the bias block.
     - serious
     - VCMI has its own divider of about 2 kohm Thevenin with a 20 pF MOS capacitor. Its sag is 3.3 mV at the slow corner. The divider costs about 170 uA, within the 1.0 mA active limit.
     - bias unit bench (vcmi_sag_mv), power bench (row iactive), function and settle benches at every corner
   * - R13
     - The specification gives an output common mode of 0.8 V, but VOCM is 4/9 VDD, so the next stage receives 0.72 V at 1.62 V and 0.88 V at 1.98 V. Every figure of the plan is differential and the self-test window follows the same moving level, so no row saw it. Found in a second reading of the plan.
     - serious
     - Fixed. A new VCM input takes 0.8 V from the ADC's reference. The CMFB compares the outputs lifted halfway to VDD with VCM lifted by an identical divider, and the analyzer's common-mode window is centred the same way. The 4/9 VDD ladder left the bias block. The held common mode is within 1.34 mV of 0.8 V at every corner (function bench, schematic).
     - function bench (the project's own row output_cm, at most 20 mV, every corner)
   * - R14
     - The plan set DONE at cycle 23 but never cleared it, and START was not synchronised. After a passing run a second request read DONE and the old PASS at once, and a START pulse one processor clock long could fall between CLK edges and start nothing while the old result stayed readable. Found in a second reading of the plan.
     - serious
     - START is a level synchronised by two flip-flops and accepted when two successive edges agree. DONE and PASS are cleared once START is seen low, so a request needs DONE low first. A pulse shorter than one CLK period starts no run.
     - Icarus handshake testbench run by pytest (a passing run, a failing run requested from an unrelated 7.3 MHz clock, a 10 ns start pulse)
   * - R15
     - A second review of the changed plan added up the active current items to 566 uA, against the 500 uA that the plan quoted before any circuit existed.
     - minor
     - The budget is 566 uA. The figure measured on the schematic is in the results table of the README.
     - power bench (row iactive)
   * - R16
     - The same review recomputed the analyzer's difference window from the lift, the tap step of VDD/126 and the 9% gm ratio of the replica pair as 0.0173 VDD, 28.0 to 34.3 mV over the supply range, against the 30 to 38 mV that the plan stated.
     - minor
     - The window is set by the tap step and scales with VDD. Its trip points with comparator hysteresis and delay are 30.3 mV at slow, 34.3 mV at typical and 38.0 mV at fast (analyzer unit bench).
     - analyzer unit bench, bist bench (difference margin)
   * - R17
     - The standby budget had no breakdown, and an off pfet_01v8 at L = 0.15 um leaks about 116 nA/um at the fast corner, so three minimum-length drivers would use the whole 1 uA.
     - minor
     - Every PMOS that is off with the supply across it in power-down has L of 0.2 um or more in the logic and 0.25 um or more as a rail switch.
     - standby bench (row standby)
   * - R18
     - An NMOS pair at the lifted level, 1.21 V at ss, 1.62 V and -20 C, leaves a PMOS diode or mirror load no room, since the PMOS needs 1.11 to 1.29 V of VGS there.
     - minor
     - None needed. The CMFB error amplifier keeps its PMOS current-source loads and level-shifted NMOS mirror, and the analyzer keeps its resistor loads.
     - stability bench (row stability_cm), function bench (row output_cm) and bist bench (row bist), each at the slow corner
   * - R19
     - With the output common mode at 0.8 V the top of the swing is 1.15 V at 1.62 V, which leaves 0.47 V for the PMOS folding source and cascode. Their saturation voltages grow with temperature, so 1.62 V at 105 C is the tightest case, and no corner of the specification combines the two.
     - serious
     - The folding sources and cascodes are wider and the cascode gate level is set for ff, 1.62 V and 105 C, where the folding source keeps 0.29 V and the cascode 0.18 V against saturation voltages of 0.19 and 0.14 V. The NMOS cascode and sink at the foot of the swing, 0.45 V, keep 0.21 and 0.24 V against 0.13 and 0.18 V.
     - the project's own rows thd_lowv and settle_lowv (fast corner at 1.62 V)
   * - R20
     - The loops close inside sh_core. Once the core is drawn, a bench that instantiates ota, cmfb or flip to place a loop probe stays on a schematic without the wiring of the folding nodes.
     - serious
     - sh_core brings out loop-break ports, the OTA outputs apart from the feedback and load nodes (OAP, OAN) and the CMFB output apart from the sink gates (CMO). The top level ties them, and the stability bench opens them with its probes. Every bench instantiates sh_core.
     - stability bench (rows stability_dm and stability_cm), which instantiates the extracted core in every signoff run of the macro
   * - R21
     - The lift dividers draw (VDD - VCM)/R out of the VCM pin, 1.4 uA for each 1 Mohm divider at 1.98 V with the resistors low, and that load steps when PD or TM changes, while the port was described as carrying no switched load.
     - minor
     - The port states its current, at most 5 uA at 1.98 V with the resistors low and at most 10 nA in power-down, and that its load steps only with PD or TM. The analyzer's VCM lift uses three resistor units a leg, and the CMFB lift switches have L = 0.35 um so that they leak little into VCM in power-down.
     - power, bist and standby benches, which print the VCM pin current (at the fast corner 1.28 uA in normal operation, 3.09 uA in test mode and 0.014 nA in power-down); wake bench, which drives VCM through 1 kohm
   * - R22
     - The common-mode window is 0.8 V plus or minus VDD/12, so its centre is not a ratio of VDD, while the specification calls the analyzer's thresholds ratiometric. A centre at 4/9 VDD would leave 39 mV before offsets at 1.62 V.
     - minor
     - Kept, since the specification also asks for a window around the desired common mode, which is 0.8 V. The half-widths of both windows are ratios of VDD.
     - bist bench (row bist at every corner), which prints the least margin to each window
   * - R23
     - The plan still gave the OTA input range of the 4/9 VDD plan, 1.03 to 1.69 V.
     - minor
     - The range is 1.115 to 1.59 V, as in the plan's table of levels.
     - none needed
