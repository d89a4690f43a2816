Design review
=============

The plan of hohold was reviewed before design work by reviewers who had no part in it and had only the specification and the plan. They worked concrete cases through it by hand and reported the faults below, each with its failing case. The plan was fixed before the circuits were drawn. Later findings against the plan are added to the same table with the case that shows them.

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
     - The sense node is lifted halfway to VDD and compared with the 13/18 VDD tap, so the pair sits near 1.17 V at 1.62 V.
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
     - A fast-start pulse of about 1 us after PD falls bypasses the filter resistors.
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
     - Not fixed yet. A fixed 0.8 V reference, lifted toward VDD for the CMFB as the outputs are, needs a new input and a second review. The function bench now prints the held output common mode against 0.8 V at every corner, under the project's own row output_cm, which stays on the list of open items.
     - function bench (row output_cm)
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
