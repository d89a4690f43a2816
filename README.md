# hohold

hohold is a fully differential flip-around sample-and-hold macro for SKY130, the input stage of a 10-bit telemetry ADC. It samples a 1.4 Vpp differential input at 5 MS/s with bottom-plate sampling on two 1 pF MIM hold capacitors, and in the hold phase flips the capacitors around a folded-cascode OTA to drive a 1 pF load on each output. The output common mode is the VCM input, 0.8 V from the ADC's reference. The macro runs from 1.62 to 1.98 V over -20 to 105 C, has a power-down pin, and carries a common-mode self-test: a switched PMOS divider applies two common-mode levels to both inputs, and an analyzer latches FAIL whenever the outputs leave a window around VCM or move apart.

```
 VTCM ───S1t (p1·TM)──┐
                      │          Cs 1 pF
 INP ────S1n (p1·/TM)─┴──┬────────┤├────────┬───── OTA in-      CMFB compares OUTP and OUTN,
                         │                  │                   lifted halfway to VDD, with
                         └─S3 (p2)─┐        └─S2 (p1e)── VCMI   VCM lifted by the same divider
                                   │
 OTA out+ ─────────────────────────┴───────────────── OUTP ──► 1 pF
                                                        │
            S4 (p1) shorts OUTP to OUTN      STMO (TM)  └──► analyzer ──► FAIL
                                                             window centred on VCM

 The n side mirrors the p side. VCM feeds the CMFB and the analyzer.
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the electrical characteristics over the corners, the noise estimate, the self-test and the layout, with its plots.

## Results

The figures below come from one `.ci/run` on a clean clone of commit 4d10fed with an empty HOME, on 2 cores (`taskset -c 0,1`) on 2026-12-24 (run T3), in which `signoff run` ended SIGNOFF PASS on both signoff/hohold.toml and signoff/sh_core.toml. In every bench of that run the core, sh_core, is the netlist extracted from its layout by Magic, and the bias block, clock generator, stimulus and analyzer are schematics. signoff words each verdict as met on the schematic, because those four cells are. Each figure is the worst over the corners that its row names: tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, resistors and capacitors low), or over the fixed mismatch seeds at tt. The model rows compare the real-number model, fitted at each corner, with the extracted core, and the flow rows come from the sequencer's routed layout.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typ, held output minus sampled input | at most 10 mV | 1.88 mV | tt | T3, extracted core |
| function, the same at every corner | at most 10 mV | 2.17 mV | fast | T3, extracted core |
| settle, hold settling error at 90 ns | at most 0.7 mV | 0.0015 mV | fast | T3, extracted core |
| thd, 128 samples with 20 mVpp supply ripple | at most -62 dBc | -69.3 dBc | slow | T3, extracted core |
| psrr, worst of 10 seeds | at least 46 dB | 73.2 dB | tt, seed 10 | T3, extracted core |
| offset, worst of 20 seeds | at most 8 mV | 3.37 mV | tt, seed 17 | T3, extracted core |
| wake, first sample 3 us after power-down release | at most 0.7 mV | 0.00056 mV | fast | T3, extracted core |
| iactive, analyzer off | at most 1.0 mA | 0.495 mA | tt | T3, extracted core |
| standby (stretch) | at most 1 uA | 0.026 uA | fast | T3, extracted core |
| stability_dm, differential phase margin in hold | at least 60 deg | 86.3 deg | slow | T3, extracted core |
| stability_cm, common-mode phase margin, sample and hold | at least 45 deg | 73.2 deg | fast | T3, extracted core |
| bist, pass within 32 cycles | pass | pass at 26.3 cycles | every corner | T3, extracted core |
| bist_mc, 10 seeds | pass | pass | every seed | T3, extracted core |
| coverage (stretch), switch and capacitor faults | at least 90% | 40.35% (46 of 114) | tt | T3, faults planted in the extracted core |
| output_cm, the project's own row | at most 20 mV from VCM | 1.41 mV | fast | T3, extracted core |
| thd_lowv, the project's own row, fast at 1.62 V | at most -62 dBc | -77.5 dBc | fast, 1.62 V | T3, extracted core |
| settle_lowv, the project's own row, fast at 1.62 V | at most 0.7 mV | 0.0022 mV | fast, 1.62 V | T3, extracted core |
| core_settle, sh_core alone with the bias and clock generator schematics | at most 0.7 mV | 0.0011 mV | tt | T3, extracted core |
| model_thd, model THD against the transistors at the same corner, on a 48-sample record | at most 3 dB | 0.40 dB (-89.61 against -90.02 dBc) | fast | T3, model and extracted core with merged fingers |
| model_thd_limit, the project's own row, the model's THD | at most -62 dBc | -69.31 dBc | slow | T3, model |
| model_thd_typ, the project's own row, the model's THD at tt | at most -62 dBc | -86.61 dBc | tt | T3, model |
| logic_bench, failed checks of the sequencer testbench (36 checks) | 0 | 0 | | T3, RTL and model |
| logic_reset, sequencer outputs unknown after reset | 0 | 0 | | T3, RTL |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 156.85 ns | slow | T3, routed sequencer |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.144 ns | fast | T3, routed sequencer |
| flow_route, violations after detailed routing | 0 | 0 | | T3, routed sequencer |

The bist bench also prints the stimulus levels, the least margin of each pair of window comparators measured at the comparator inputs, the peak excursions of the outputs and the current out of the VCM pin in test mode (run T3, extracted core).

| Corner | VTCM low / VDD | VTCM high / VDD | Difference margin | Common-mode margin | Peak common-mode excursion from VCM | VCM pin current |
|---|---|---|---|---|---|---|
| tt | 0.3520 | 0.5483 | 88 mV | 308 mV | 25.4 mV | 2.36 uA |
| slow | 0.3548 | 0.5461 | 94 mV | 282 mV | 27.2 mV | 1.76 uA |
| fast | 0.3505 | 0.5492 | 75 mV | 299 mV | 31.7 mV | 3.07 uA |

The VCM pin carries 0.98 uA in normal operation at tt (power bench, run T3) and 1.26 uA at fast (power bench, run C3 of the document Corner runs), and 0.0098 nA in power-down at fast (standby bench, run T3).

The self-test detects 46 of the 114 faults of the list, planted in the extracted core, the same count as on the schematic. Of the 68 misses, 46 are opens in one device of a transmission gate, whose partner still conducts. Four are a hold capacitor 30% high or low, which changes nothing that a flip-around hold produces, since the held voltage is the sampled charge over the same capacitor. The other 18 are shorts, among them S4 shorted, which leaves the outputs equal as they are anyway in test mode. S1n is outside the test path, as planned, and accounts for 14 of the misses. The coverage command prints every miss by name.

Four faults are planted, each a patch applied to a copy of the project, and run T3 caught all four. crossed_output_ties, a patch that swaps the output ties at the top level, moved function_typ to 2313.83 mV. single_stage_start, which reads start from one synchroniser stage so that a short pulse starts a run, made the sequencer testbench report 3 failures. quad_gate_landing, a patch that lands one gate of the input quad on the wrong input in the layout script, failed LVS of sh_core. starved_reference_diode draws the unit diode of the reference current four times too wide, which starves every bias line. It is judged by the project's row model_thd_typ, the model's THD at tt, since a planted fault reruns its row at each corner that the row names. In run T3 the model bench with the patch read -50.21 dBc (-51.65 dBc on the transistors), so model_thd_typ failed.

### Runs outside CI

These runs were made on the same circuits and the extracted core, and are recorded with their commands and times in doc/. Every row was met in each of them.

| Record | Target | What was run | Result |
|---|---|---|---|
| doc/crossings.rst | `make crossings` | each block's shortest bench and the macro's settle, thd, wake and bist benches at ff, 1.62 V, 105 C, at ss, 1.98 V, -20 C, at ss with resistors and capacitors low and at ff with them high | 104 of 104 row verdicts met, THD worst -71.0 dBc at ss with resistors and capacitors low |
| doc/corners.rst | `make corners` | every transistor bench at tt, slow and fast, without mismatch | 39 of 39 row verdicts met |
| doc/mismatch.rst | `make mc` | offset over 100 seeds, psrr and bist over 30, at tt | offset worst 3.48 mV, psrr worst 69.7 dB, bist passes at every seed |

`make resolution` ran the settle and wake benches at the slow corner with reltol of 1e-4, as CI does, and of 1e-6, both on the extracted core (2026-12-23). Settle read 0.00065 mV and 0.00079 mV, and wake 2.8e-7 mV and 9.9e-7 mV. The settle and wake errors are therefore known to about 0.15 uV, and both are far below the 0.7 mV limit at either tolerance.

### CI time

CI gets 120 minutes, and a later machine may have 2 cores, so `make test` is budgeted in CPU time, at most 200 CPU-minutes. On commit 5839f41, `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, on an otherwise idle machine (run T4), used 193.3 CPU-minutes and took 100.5 minutes, and both configurations ended SIGNOFF PASS. A 2-core machine should therefore take about 100 minutes. Run T4 read every figure of the results table as run T3 did. The wall time of this commit on 8 cores was not measured. The speed of the machine itself drifted by more than a quarter within the hour before run T4 (run K1 in the design notes), so a total this close to the budget may land on either side of it on another day. Before the cuts, run T2 of commit 2d5b69e used 256.0 CPU-minutes and took 128.8 minutes on 2 cores, and run T3 of commit 4d10fed used 207.7 CPU-minutes and took 104.7 minutes.

The document CI time, written by `tools/ci_time.py` from run T4 (`make ci-time` runs and writes it), gives the CPU time of each bench and each check and every touched figure before and after the cuts, all within their resolution. In T4 the coverage campaign took 66.2 CPU-minutes, the thd bench 26.7, the model bench 23.8, bist 21.3, psrr 10.9, offset 10.5, wake 10.1 and the planted faults 8.9. The section CI on two cores of the Design notes gives each cut, its check, and the cuts that were tried and not taken.

## Set-up

`make typ` runs the main job, the settle and THD benches at the typical corner on the extracted core. `make test` runs the Python tests and then `signoff run` on each configuration in signoff/. `.ci/run` installs what the tests import, checks for the tools below, prints the open items and runs `make test`.

The project needs these tools on PATH, with the SKY130 kit under PDK_ROOT.

| Tool | Used for |
|---|---|
| ngspice | every transistor bench |
| Icarus Verilog | the sequencer in the bist bench, its handshake, self-checking and reset testbenches, and the real-number model |
| Yosys and OpenROAD | the kit's stock OpenROAD flow scripts (ORFS, at FLOW_HOME) that take the sequencer to a routed layout |
| Magic | layout checks and extraction of the drawn core, run by signoff |
| netgen | LVS of the drawn core, run by signoff |
| KLayout | layout checks of the drawn core, run by signoff, and the layout picture |
| gdstk | the script that draws the core |
| signoff | the project's sign-off |

Only SIGNOFF PASS is signed off. The last line of each `signoff run` decides: SIGNOFF OPEN means that every row that is built is met and that the items in signoff/pending are still open.

| Target | What it does |
|---|---|
| `make typ` | settle and thd benches at tt |
| `make test` | Python tests, then `signoff run` on signoff/hohold.toml and signoff/sh_core.toml |
| `make layout` | draws the core and runs signoff's DRC, LVS, extraction and core_settle on it |
| `make post` | runs every bench of the macro on the extracted core |
| `make picture` | writes doc/sh_core_layout.png from the GDS |
| `make crossings` | the shortest bench of each block and the macro's settle, thd, wake and bist benches at the four crossings, recorded in doc/crossings.rst |
| `make corners` | every transistor bench at tt, slow and fast, recorded in doc/corners.rst |
| `make mc` | offset over 100 seeds, psrr and bist over 30, recorded in doc/mismatch.rst |
| `make resolution` | settle and wake at slow with reltol of 1e-4 and 1e-6 |
| `make model` | fits the model at tt from block runs of the extracted core and prints its THD beside the transistors' |
| `make sequencer` | the sequencer's self-checking testbench and reset test around the model |
| `make flow` | the sequencer through the OpenROAD flow, with its slacks at slow and fast and its routing violations |
| `make datasheet` | the runs behind the datasheet's plots, the model bench at tt, and the plots in doc/ |
| `make ci-time` | `make test` under /usr/bin/time, with the CPU time of each bench, written to doc/ci_time.rst |

The crossing, corner, mismatch, resolution and datasheet targets do not run in CI.

## Where each block lives

| Block | Files | Contents |
|---|---|---|
| hohold | spice/hohold.spice | top level, with the loop-break ties and the estimated wiring between blocks |
| sh_core | spice/sh_core.spice, layout/sh_core.py | the drawn core, with power-down clamps on the outputs |
| ota | spice/ota.spice | folded-cascode OTA with common-mode Miller compensation |
| cmfb | spice/cmfb.spice | common-mode feedback, lifted outputs against lifted VCM |
| flip | spice/flip.spice, spice/tg.spice | switches and hold capacitors |
| clkgen | spice/clkgen.spice | non-overlapping phases with early P1E |
| bias | spice/bias.spice | VBN, VBP and VCMI from IREF, with power-down |
| stimulus | spice/stimulus.spice | the 0.35 and 0.55 VDD test levels |
| analyzer | spice/analyzer.spice | difference and common-mode windows with the FAIL latch |
| sequencer | rtl/bist_seq.sv, flow/ | the self-test sequence and its start handshake, and its OpenROAD flow script with constraints |
| model | rtl/hohold_model.sv | the real-number model of the macro, every parameter a named input with its unit |

The sign-off benches are in benches/ with the harness benches/harness.spice, and their figures are read by hohold/post.py. The unit benches of each block are in benches/unit and run through benches/unit/blocks.toml. hohold/coverage.py plants the fault list of the self-test. hohold/model.py is the model bench: it runs the block decks of benches/model, fits the model's parameters with hohold/fit.py, and runs the model testbench benches/model/thd_tb.sv beside the transistor THD run. hohold/logic.py runs the testbenches in benches/logic, and hohold/flow.py runs flow/run.sh and reads the flow's reports. tools/datasheet.py draws the datasheet's plots from the runs of benches/datasheet, the bist bench and the model. layout/draw.py holds the drawing primitives that layout/sh_core.py uses, and layout/render.py makes the picture. Design failures and their fixes are in doc/design_notes.rst, and the findings of the plan's reviews in doc/design_review.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the digital cores |
| INP, INN | input | Differential input, 0.9 V common mode, 1.4 Vpp differential, driven through at most 200 ohm |
| OUTP, OUTN | output | Held output, common mode at VCM, 1 pF load each |
| VCM | input | 0.8 V output common mode from the ADC's reference. The macro drives current out of this pin into the reference, which must sink it, at most 5 uA at 1.98 V with the resistors low and at most 10 nA in power-down. Its load steps only when PD or TM changes |
| IREF | input | 10 uA reference current sunk by the macro. While PD is high the macro holds IREF at VSS, so a reference left on keeps driving its 10 uA through the macro. The row standby counts the VDD pin alone |
| CLK | input | 5 MHz clock, high is sample, low is hold |
| PD | input | High powers the macro down with every switch open and the outputs at VSS |
| TM | input | Test mode: S1t replaces S1n, and the analyzer and stimulus are powered |
| TMC | input | Stimulus level, high gives 0.35 VDD and low 0.55 VDD |
| CLR | input | Clears the analyzer latch while high |
| FAIL | output | Analyzer latch, high once the outputs have left either window |

The sequencer (rtl/bist_seq.sv) runs on CLK and drives TM, TMC and CLR. A requester holds its start input high until done rises, and then reads pass. Done and pass are cleared once start has been seen low, so a new request always waits for a new result.

## Layout

layout/sh_core.py draws sh_core with gdstk into build/gds/sh_core.gds, 67.2 um by 236.8 um (15,900 um2). The input pair is a common-centroid quad with dummies. The eight MIM units of the two hold capacitors form a common-centroid array with a dummy ring. The folding sources, twelve fingers a side, and the common-mode sinks are interdigitated, and the CMFB sense and lift resistors are matched units side by side. Routing is by hand. Every port is labelled on metal in the top cell, including the loop-break ports OAP, OAN and CMO, which the top level ties to OUTP, OUTN and CMC and which the stability bench opens with its probes. In run T3, signoff's DRC found no violation, LVS matched 88 devices and 26 ports, and the C-only extraction gave 1398 fF of wiring.

![sh_core layout](doc/sh_core_layout.png)

## Open items

signoff/pending lists every row, cell and fault of the specification that is not built or not met yet, and `.ci/run` prints it. The one item left is the stretch goal of the self-test's fault coverage.

The sequencer's self-checking testbench does not detect a slip that changes only when FAIL is sampled, such as a watch window opened one cycle late or PASS registered from the unsynchronised FAIL. The analyzer latch holds FAIL until CLR rises, so such a sequencer reports the same result as a correct one on every run of the testbench. The reset test counts an unknown output only where Icarus shows one, and Icarus takes a condition that is unknown as false, so an unreset register behind such a condition would not show.
