Design notes
============

Each note records a failure met while building a block, with its cause and the fix now in the circuit. Figures come from the unit benches of the block named, or from the sign-off bench named, on the schematic.

VCMI sag under the sampling load
--------------------------------

Each sample phase S2 recharges both top plates, about 1.1 pF each, from their hold level VCMI + VCM - 0.9 V back to VCMI. That is about 2 uA of pulsed average current at 1.62 V. A ladder tap of 30 kohm or more, as the plan first drew it, sags by tens of millivolts and takes the OTA input in hold toward the floor of the input pair. VCMI now has its own divider of about 2 kohm Thevenin with a 20 pF MOS capacitor, which costs about 170 uA at the typical corner. The sag is 1.3 mV at the typical corner and 3.3 mV at slow (bias unit bench). Because a 200 kHz filter at 2 kohm would need about 400 pF, the VCMI tap is filtered near 4 MHz only. Supply ripple that reaches VCMI is common to both top plates and is rejected by the differential hold.

Power-down leakage of short PMOS devices
----------------------------------------

pfet_01v8 at L = 0.15 um leaks about 76 nA/um at ff and 105 C. The logic PMOS devices of the clock generator and bias block now use L = 0.2 um and the rail switches L = 0.25 um, which brings their power-down current to a few nanoamperes.

Reference dividers opened at the wrong end
------------------------------------------

The first bias cut opened its dividers at the foot in power-down, so VCMI rested at VDD and fed the leakage of the LVT S2 switches, 387 nA at the fast corner. The dividers are now opened at the top, every tap rests at VSS, and the bias block draws 2.3 nA in power-down at the fast corner.

Stimulus ratios from whole resistor units
-----------------------------------------

Whole units of one size cannot give 0.35 and 0.55 VDD together better than 0.45%. The divider now contains a half unit made of two units in parallel and one shortened unit that makes up for the on-resistance of the bypass PMOS. Both levels are within 0.1% of their ratios at every corner.

CMFB loads without headroom at the slow corner
----------------------------------------------

PMOS diode loads on the CMFB error pair sit at VDD - 1.2 V, 0.42 V at ss, 1.62 V and -20 C, which is below the source of the pair. The pair now has PMOS current-source loads from VBP and drives an NMOS folded mirror through 100 kohm level-shift resistors, so that CMC is a high-impedance output.

Output common mode 33 mV high
-----------------------------

With diode-connected loads, CMC depended on the VBP source current matching the VBN tail current, and channel-length modulation made them differ by 9%. The common-mode transconductance of about 0.28 mS could not absorb that. The symmetric folded-mirror amplifier integrates the error at its high-impedance output, and the held common mode was within 1 mV of 4/9 VDD at every corner (core unit bench). With the VCM input it is within 1.34 mV of 0.8 V (function bench, every corner).

Common-mode phase margin read at the wrong break
------------------------------------------------

With the Miller capacitors of the CM loop in the CMFB block, a loop break at CMC also cut their local loop and read 30 degrees. The capacitors (0.4 pF with 9 kohm nulling resistors) now sit in the OTA between CMC and each output, and the level-shift resistors are bypassed by 53 fF. The CM margin is 71 to 84 degrees over the corners (core unit bench).

Folding current 8% low
----------------------

The local PMOS diode of the folding sources runs at 1.29 V of drain voltage against 0.47 V on the sources, so channel-length modulation cut the mirrored current. The width ratio is 13.5 rather than 12.5.

Output ceiling 1.17 V at the typical corner
-------------------------------------------

The first PMOS cascode gate generator (W = 2 um, L = 4 um) left 0.49 V across the folding sources. At W = 4 um it leaves 0.29 to 0.44 V, and the output reaches 1.29 V before a cascode leaves saturation.

Slow differential settling from a pole-zero doublet
---------------------------------------------------

A 16 kohm nulling resistor with the 0.4 pF CM Miller capacitor made a doublet that stretched the time to 0.7 mV to 45 to 50 ns. A 9 kohm resistor brought it to 37 to 40 ns and raised the CM gain margin from 14 to 18 dB.

Analyzer comparators that never tripped
---------------------------------------

A comparator that compared the amplified difference with an amplified threshold never tripped, because about 180 mV saturates a weak-inversion pair. The subtraction now happens in current at the preamplifier, where the difference pair and a replica pair on two ladder taps share split-drain resistor loads.

Analyzer window moved by tail mismatch and gain
-----------------------------------------------

Comparing the amplifier and replica outputs single-ended let the mismatch of the two tail currents move the window (sigma about 7 mV), and thresholds placed after the amplifier moved by about 35% over the corners with its gain. The split-drain loads make each tail move both loads of a pair alike, and the replica on the taps makes the window a fixed fraction of VDD.

Analyzer too slow for a 30 ns excursion
---------------------------------------

Comparators with 1.25 uA tails and large PMOS devices missed an 80 mV excursion of 30 ns. The tails are now 5 uA, the PMOS devices have L = 0.35 um, and a MIM capacitor across the lower lift resistor matches the gate load so that the lift divider is flat in frequency.

Analyzer leakage in power-down
------------------------------

pfet_01v8 at L = 0.15 um leaked 1.7 uA in the analyzer with TM low at ff and 105 C, and an LVT gate on VBP leaked 270 nA from VDD into VBP. Every pfet_01v8 in the analyzer now has L of 0.35 um or more, and its VBP mirror is switched at its source.

Analyzer common-mode window off centre
--------------------------------------

The drops across the STMO gates and the lift switch moved the centre of the common-mode window by -10 mV at the slow corner. A larger STMO gate, a wider lift switch and a ladder switch scaled to 0.69 of the lift drop put it back. The common-mode preamplifier also had a systematic offset from W = 1 um devices beside W = 2 um ones (narrow-width threshold shift), which equal units removed. The centre now comes from VCM lifted through a gate and a lift switch a third the size of the STMO gate and the output lift switch, carrying a third of the current, so that their drops match those of the output path.

Function error read at the wrong instant
----------------------------------------

The first function bench took the sampled input at the 50% crossing of P1E and read 6.6 mV of error at the slow corner, almost all of it in quadrature with the input. At 1.62 V and -20 C the NMOS of S2 is already off at VCMI, and its PMOS opens when P1EB passes VCMI less its threshold, 2.9 ns before the P1E crossing. That fixed aperture delay is not an error of the hold. The bench now fits the delay, at most 5 ns either way, with the gain as a second unknown, and reads the worst error at that delay. Held values that do not follow the input are judged at the strobe itself, so a wrong edge or sign still reads as a large error.

Aperture fit led astray by the input's kicks
--------------------------------------------

The first delay fit stepped along the slope of the recorded input at each strobe. The input at the pin carries the kick of the sampling switches at every strobe, so its local slope there is wrong. At tt, 1.62 V and 105 C the first step went to -7.6 ns, outside the 5 ns window, and the function figure fell back to 5.9 mV read at the strobe. The fit now fits gain and offset at 201 delays across the window, refines beside the best one with a bounded search, and refuses a best delay on the window's edge. On that case it finds -2.55 ns and 2.63 mV (function bench, schematic, ``--at vdd=1.62 --at temp=105``).

Self-test latch undefined before the first clear
------------------------------------------------

The analyzer latch has no defined state at the operating point, and several fault runs started with FAIL high and stopped at once. The coverage runs count FAIL only while CLR is low after the start request, as the sequencer does.

VCM leakage through the CMFB lift switches
------------------------------------------

The lift switches of the CMFB were pfet_01v8 at W = 4 um and L = 0.15 um. The copy that lifts VCM passes the leakage of its switch into the VCM pin in power-down, and at ff and 105 C a pfet_01v8 at L = 0.15 um with 1.18 V across it leaks about 25 nA/um (single-device run), about 100 nA against the 10 nA that the pin may carry. At L = 0.35 um the same device leaks about 4 pA/um. Both lift switches now have L = 0.35 um, so that the two lifts stay alike. The standby bench now reads 0.014 nA at the VCM pin at the fast corner. Together with the removal of the 4/9 VDD ladder and its rail switch, this brought the standby current there from 0.29 uA to 26 nA.

PMOS cascode in triode at 1.62 V and 105 C
------------------------------------------

With the output common mode at 0.8 V the top of the swing is 1.15 V at every supply. At ff, 1.62 V and 105 C the cascode gate diode (W = 4 um, L = 4 um) left 0.38 V across the folding source and 0.09 V across the cascode, against a saturation voltage of 0.18 V, and THD read -65.9 dBc (thd bench, fast corner at 1.62 V). A fixed gate level cannot help, because the folding source alone then needs 0.26 V. The folding sources are now W = 216 um (their diode W = 16 um, keeping the 13.5 ratio), the cascodes W = 90 um, and the gate diode W = 9 um. In the stretched hold of the settle deck at that case the folding source keeps 0.29 V against 0.19 V and the cascode 0.18 V against 0.14 V. THD is -79.5 dBc there and -78.4 dBc at the typical corner at 1.62 V. The NMOS side keeps 0.21 V on the cascode and 0.24 V on the sink at the foot of the swing (0.45 V), against saturation voltages of 0.13 and 0.18 V.

Common-mode window wider than VDD/12
------------------------------------

The common-mode window is now centred on VCM lifted by a copy of the output lift, and its half-width comes from a replica pair on the VCH and RM taps, subtracted in current at split-drain resistor loads as in the difference window. With a tap step of exactly VDD/24 the trip points were 163 mV at the typical corner against 150 mV. At the trip both pairs are steered by 75 mV, where their gain is about a third of its small-signal value, so the comparator hysteresis refers back to the preamplifier input about three times larger. The step is now 70.2 units of 1828.88, which puts the trip points at +151 and -150 mV at the typical corner, +138 and -129 mV at slow and +168 and -166 mV at fast. These figures come from the analyzer unit bench with the VCM port added and the outputs driven about 0.8 V, run outside the repository, because that bench still has the old port list.

Sample-phase loop margins read with every switch open
-----------------------------------------------------

The stability bench set the phases of the sample case with ``alter ... dc = {vdd}`` inside its control block, where ``{vdd}`` is not the deck parameter and every phase came out at 0 V. The sample-phase common-mode margins were therefore measured with every switch open, at a loop gain of 29 dB (tt) against 76 dB in hold. The row stability_cm was not affected, because the hold case set its value at every corner. The bench now passes the supply with ``.csparam`` and ``$&supply``, as the unit bench of the core does. The sample-phase margins read 80.4 degrees at tt, 84.1 degrees at slow and 76.8 degrees at fast, and stability_cm stays at 73.2 degrees at fast from the hold case (stability bench, extracted core, runs build/run/stab_tt, stab_slow and stab_fast made with ``signoff sim signoff/hohold.toml stability --corner CORNER``).

Model THD short of the transistors at slow
------------------------------------------

With a switch resistance that rose with the square of the distance from the input common mode, the model read -73.6 dBc at slow against -69.3 dBc on the transistors. At 1.62 V and -20 C the resistance of the LVT transmission gate peaks sharply at mid-supply, which a parabola fitted over the swing cannot follow. A fourth-order term of the resistance, fitted from the same ramp records, brings the model to -69.31 dBc (model bench at slow, extracted core).

Model third harmonic low at tt
------------------------------

At tt the model gave 26 uV of third harmonic against 33.7 uV on the transistors, 2.2 dB apart. The 1 MHz ripple changes the resistance of the sampling switches and the delays of the clock generator, and so the lag of the sampled value, which puts a product at 1.5078 MHz beside the third harmonic at 1.5234 MHz, and about 10 uV of it falls into that bin. The switch resistance of the model now follows the supply, with its sensitivity fitted from ramp records at two supplies 50 mV apart, and the model gives 33.5 uV.

Model outputs rising from zero
------------------------------

The first model started every run as if PD had just been released, so its outputs rose with the wake-up constant from time zero and spoiled the first samples of the THD record. A run now starts awake while PD is low, as the transistor benches do, and the wake-up constant acts only after a PD falling edge.

Fit records spoiled by the input kick
-------------------------------------

The first transfer and ramp decks changed their inputs 50 ns after the CLK falling edge, inside the hold. The step reached the bottom plates through the open input switch and moved the held value that was read at 90 ns. The inputs now change at 93 ns, after the read, and the ramps run on through the hold as a sine does.

Model fit refused a slow hold
-----------------------------

With the planted starved reference diode at the slow corner, the output was still 24 mV from its final value when the hold was read, and the step fit found no points in its linear settling and stopped the model bench, so the row on the model's THD had no value to fail. The analyzer, starved as well, tripped its common-mode window at 5 mV on one side only, which the trip fit also refused. The step fit now fits the final value and the time constant together to the record after the step passes 60% when the hold has not settled, and the analyzer fit takes a window from the trips that it has. On the fault's slow records of the CI run of commit 313108e the model then reads -33.0 dBc, and on the clean records of the same run the fitted model still reads -69.31 dBc at slow and -86.71 dBc at tt, as before.

CI past its two-hour limit
--------------------------

The CI run of commit a57bcf6 did not finish within the two hours that CI allows, and the CI run of commit 313108e had taken 129 minutes for hohold alone. Most of that work was transient runs of the whole macro: the bist bench at three corners and ten seeds, the coverage campaign of 115 runs, and seven 26.5 us THD runs, four in the thd bench and three in the model bench. The bist bench ran at reltol 1e-4 with a 0.5 ns step limit, which its latched verdict and margins of tens of mV do not need. It now runs at the default reltol of 1e-3 with a 1 ns step limit, as the coverage campaign's fault runs already did, and every deck uses the KLU solver except the noise deck, which asks for sparse.

The decks of that run were rerun eight at a time on 8 cores with signoff's start-up file. The bist deck at tt took 433 s as it was and 140 s with the new tolerance, step limit and solver, and its difference and common-mode margins read 87.950 and 307.611 mV as it was, 87.949 and 307.588 mV after. With KLU alone the thd deck at tt read -86.3003 dBc against -86.2996 dBc in that run, the offset deck of seed 3 read 1.5476 mV against 1.54761 mV in 71 s against 98 s, and the psrr deck of seed 2 read 95.79 dB against 95.74 dB.

In the CI run of commit 1e98559 the spec check took 56.1 minutes against 100.5 minutes before, and the whole CI run took 77.6 minutes.

Model fit decks apart from the top level
----------------------------------------

The five fit decks of the model bench that simulate the whole macro typed out the top level themselves, with the bias block, clock generator, stimulus, wire capacitors and loop-break ties, and left the analyzer out. A change to spice/hohold.spice would not have reached the fitted parameters, and the outputs already missed the analyzer's input load that every transistor bench has. The decks now place the macro through the bench harness and spice/hohold.spice, as the thd bench does. With the analyzer's load the fitted third-order term at tt moved from -55.9 to -52.0 ppm/V² and the slew rate from 43.70 to 43.58 V/us. The model's THD against the transistors' reads -86.74 against -86.30 dBc at tt, -69.31 against -69.30 dBc at slow and -89.50 against -89.76 dBc at fast (the model bench at tt, slow and fast on commit 9693747).

CI on two cores
---------------

A later machine, and its CI, may have 2 cores, and CI gets 120 minutes, so ``make test`` has to stay within about 200 CPU-minutes. A clean clone of commit 7ede436 ran ``make test`` in 486 CPU-minutes and 89 minutes of wall time on 8 cores (run B0, 2026-12-24), while the experiments below shared the machine. The readings of tools/ci_time.py, taken during that run, gave 209 CPU-minutes to the coverage campaign, 76 to the model bench, 54 to the planted starved reference diode, 44 to the thd bench and 28 to the bist bench. The cuts below keep every row, corner, seed, planted fault, bench and check. doc/ci_time.rst gives the measured run after them, with each touched figure before and after.

The coverage campaign and the model bench now simulate the extracted core with its parallel fingers merged (hohold/netlist.py). Magic extracts each finger of a drawn transistor as a device of its own, 197 transistors in sh_core against 50 distinct ones. Fingers of one model, gate, body, W and L between the same two nets become one device with m, with the mean drain and source areas and perimeters, so the junctions keep their total size. Without mismatch that is the same circuit, and both benches refuse a run with mismatch, where the fingers would share one draw. The bist deck at tt took 108 CPU-seconds merged against 166 as extracted under the same load, and its difference and common-mode margins moved by 0.003 and 0.015 mV. The campaign on the merged core, with the bist deck's new step limit below, missed the same 68 faults as run B0.

The campaign also runs one simulation for each circuit. The drain-source shorts of the two devices of a transmission gate join the same two nets, and the gate shorts of S1t and S2 on the two sides join the same nets as well, so 13 of the 114 faults take the verdict of an earlier fault. The command prints each such pair.

The bist bench ends its run once DONE is high, where PASS has risen with it, and runs with a 5 ns step limit in place of 1 ns. The bist deck at tt took 87 CPU-seconds against 115 before, each on a core of its own, and its margins moved by less than 0.05 mV. The offset bench reads two holds after the four that it skips, in place of eight, and ends at 1.25 us. Over the 20 seeds of run B0 the held offset moves by at most 0.2 uV from the fifth hold on, and the mean of two holds differs from that of eight by at most 0.03 uV.

The model bench compares the model with the transistors on a record of 68 samples holding 7 cycles, at 514.706 kHz, which takes 15 us in place of 26.5 us. The 1 MHz ripple then lies 0.4 bins below the second harmonic, as it does in the 128-sample record of the specification. The thd deck on that record read -86.27, -69.18 and -89.87 dBc at tt, slow and fast, against -86.30, -69.30 and -89.76 dBc on the 128-sample record in run B0. The model's own THD, which the rows model_thd_limit and model_thd_typ judge, is still taken on the 128-sample record. The planted starved reference diode is judged by the project's row model_thd_typ, the model's THD at tt alone, since a planted fault reruns its row at every corner that the row names.

Four cuts were tried and not taken. A 59-sample record at 508.47 kHz read -85.11, -69.00 and -88.40 dBc, outside 0.5 dB of the 128-sample record at tt and fast, because the ripple then falls 0.2 bins from the second harmonic. A 2 ns step limit in the thd deck moved its THD at fast by 0.11 dB, more than the 0.1 dB to which the results table gives it, and a 1 ns limit saved about 6% of the run. Read from the records of run B0, ten samples in place of 25 in the psrr bench would move the rejection of seed 8 by 0.46 dB. Reading the wake bench's settled value 4 us after release rather than 8 us would change its figure at fast from 0.56 to 0.15 uV, since the held value still drifts there. The coverage campaign on the schematic core took 95 CPU-seconds a run against 108 merged, too small a saving to give up the extracted wiring.

The merged and unmerged netlists are one circuit, so the difference between the model bench's figures on them is the numerical spread of those figures. The model's THD moved by 0.13 dB at tt, 0.07 dB at fast and less than 0.01 dB at slow, and the transistors' THD in the bench by 0.08, 0.04 and 0.02 dB. doc/ci_time.rst therefore judges the model's THD against a resolution of 0.2 dB, and the comparison figures against the 0.5 dB to which the shorter record is held.

Run T2 still used 256.0 CPU-minutes, so a second set of cuts followed. Each was judged against runs of the touched benches on commit 46a4c2a, at every corner and seed of their rows, on 8 cores shared with the other runs of this paragraph (run B1), and against the same runs with the tolerance halved to reltol = 5e-5 (run H1) where the figure is far inside its limit. A figure's resolution is the larger of the digit to which the results table of the README gives it and the change that run H1 made.

The first 4 us of the thd deck at tt show where the time goes. ngspice took 14,586 accepted and 3,226 rejected time points, 72 CPU-seconds, of which 48 went to loading the device equations. The 4 us of the bist deck took 10,477 accepted and 4,251 rejected points, and 88% of them fall within 10 ns after a CLK edge, where the clock generator and the comparators switch. Raising trtol or itl4 with an option line in the bist deck's control block left both counts unchanged, and gear integration took 29% more points in the thd deck.

The benches function, thd and power, which run without mismatch, are now commands (hohold/bench.py) that run the same deck on the core with its parallel fingers merged, as the model bench and the coverage campaign already do. On the 4 us cut of the thd deck that took 52.8 CPU-seconds against 72.0, with 14,587 accepted time points against 14,586. Run A1 is the touched benches again after the cuts, on 8 cores shared in the same way. In it the thd bench read -86.22, -69.32 and -89.80 dBc at tt, slow and fast and -77.516 dBc at fast and 1.62 V, against -86.30, -69.30, -89.76 and -77.514 dBc in run B1, and the function bench's error moved by at most 0.006 mV. settle and wake stay plain decks. Their figures are below a microvolt, and merging moved the settle error at slow by 0.12 uV and the wake error at slow by 0.41 uV, more than run H1 moved them (0.05 and 0.19 uV).

The coverage campaign runs each fault with device bypass, which skips the evaluation of a device whose terminal voltages have not moved beyond the tolerance. The campaign at tt on commit 46a4c2a and again with bypass missed the same 68 of its 114 faults, and took 3,757 CPU-seconds with bypass against 4,767 without, under different loads. The fault-free deck alone took 43.1 CPU-seconds with bypass against 54.8 without, side by side. Bypass moved that run's common-mode margin by 1.3 mV and its peak difference from 0.17 to 0.69 mV, so the bist bench itself runs without it, and so does the thd deck, whose held values it moved by up to 34 uV in the first 4 us.

The psrr bench reads 10 held samples after 3 skipped, two periods of the 1 MHz ripple, and ends at 2.7 us in place of 6.1 us. Read from the records of run B1, that moves the rejection by at most 0.51 dB (seed 8, 83.57 against 84.07 dB) and that of seed 10, the worst, by 0.04 dB. Run H1 moved the rejection by up to 0.63 dB (seed 5), which is the resolution that the document CI time uses for it. The run of ten seeds took 596 CPU-seconds against 1,330 in run B1, both three at a time.

The model bench compares the model with the transistors on 48 samples holding 5 cycles, 10.65 us, where the ripple again lies 0.4 bins below the second harmonic. The thd deck on that record read -86.18, -69.09 and -90.17 dBc at tt, slow and fast, within 0.42 dB of the 128-sample record in run B1. In the model bench of run A1 the transistors read -86.22, -69.07 and -90.02 dBc against -86.30, -69.18 and -89.88 dBc on the 68-sample record, and thd_error_db moved by at most 0.05 dB.

With these cuts, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 4d10fed, on an otherwise idle machine (run T3), used 207.7 CPU-minutes and took 104.7 minutes, within the 120 minutes of CI but still over the 200 CPU-minutes aimed at. The thd bench fell from 804 to 451 CPU-seconds a run against run T2 and psrr from 190 to 61, but the coverage campaign took 46 CPU-seconds a run against 44 in T2, and the model bench 81 against 79, although bypass and the shorter record had cut them on 8 cores. Two runs of the 4 us thd cut on cores 0 and 1 at once took 47 and 49 CPU-seconds, no more than one alone, so two busy cores do not by themselves cost CPU time. In run T3 the coverage campaign, with two workers, and the model bench, with two, ran beside the other benches, so that at times four simulations shared the two cores. That sharing is the likely cause, and the next cut to measure is a worker count for both commands that leaves room for the benches that signoff runs beside them.

Run K1 put the fault-free deck of the coverage campaign of run T3 on cores 4 and 5 of the otherwise idle machine, one, two, three and four copies at once. Alone it took 39.3 and 40.8 CPU-seconds, two at once 40.7 to 44.2, three at once 39.4 to 43.4, and four at once 53.6 to 54.2 in one trial and 42.7 to 46.2 in the next. The same deck alone took 50.9 and 55.6 CPU-seconds later in the same hour, 45.9 just before run T4 and 35.1 just after it. The speed of the machine itself therefore drifts by more than a quarter, and every CPU figure of this section carries that drift. Four simulations on two cores never cost less than two, and in run T3 the two cores held three or four simulations for 43 of its 105 minutes.

The coverage command now starts a fault run only on a free core, as make -l starts a job only below a load. A run starts when fewer tasks are ready to run on the machine, as /proc/loadavg counts them, than the command may use cores, or when none of its own runs is going. The model bench runs its seven decks one after another, since signoff runs each corner as a job of its own, as many at once as there are cores. With both changes, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 5839f41, on an otherwise idle machine (run T4), never had more than two simulations at once. It used 193.3 CPU-minutes and took 100.5 minutes, both configurations ended SIGNOFF PASS, and every figure of the results table came out as in run T3. The coverage campaign took 39 CPU-seconds a run against 46 in run T3, the model bench 67 against 81 and the thd bench 401 against 451, while the bist bench took 98 against 78, which the drift above can explain.

Moving the fault runs' start request closer to reset was examined and not taken. The sequencer acts on START after three rising CLK edges, and reset ends at 150 ns, after the first edge at 0, so the earliest start brings TM from 1,001 ns to 801 ns. That is 200 ns of each 5.6 us run, about 3% of the campaign, and it would need its own campaign to show that the verdicts agree.
