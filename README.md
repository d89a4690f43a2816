# hohold

hohold is a fully differential flip-around sample-and-hold macro for SKY130, the input stage of a 10-bit telemetry ADC. It samples a 1.4 Vpp differential input at 5 MS/s with bottom-plate sampling on two 1 pF MIM hold capacitors, and in the hold phase flips the capacitors around a folded-cascode OTA to drive a 1 pF load on each output. It runs from 1.62 to 1.98 V over -20 to 105 C, has a power-down pin, and carries a common-mode self-test: a switched PMOS divider applies two common-mode levels to both inputs, and an analyzer latches FAIL whenever the outputs leave a window around the desired common mode or move apart.

```
 VTCM ───S1t (p1·TM)──┐
                      │          Cs 1 pF
 INP ────S1n (p1·/TM)─┴──┬────────┤├────────┬───── OTA in-      CMFB senses OUTP, OUTN
                         │                  │                   against 13/18 VDD
                         └─S3 (p2)─┐        └─S2 (p1e)── VCMI
                                   │
 OTA out+ ─────────────────────────┴───────────────── OUTP ──► 1 pF
                                                        │
            S4 (p1) shorts OUTP to OUTN      STMO (TM)  └──► analyzer ──► FAIL

 The n side mirrors the p side.
```

## Results

All figures come from one `.ci/run` on a clean clone with an empty HOME, whose `signoff run signoff/hohold.toml` on the schematic netlists ended SIGNOFF OPEN (run of 2026-12-23 on 8 cores, 24.7 minutes for the whole of CI). No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet. Each figure is the worst over the corners that its row names: tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, resistors and capacitors low), or over the fixed mismatch seeds at tt.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typ, held output minus sampled input | at most 10 mV | 1.49 mV | tt | schematic |
| function, the same at every corner | at most 10 mV | 1.78 mV | fast | schematic |
| settle, hold settling error at 90 ns | at most 0.7 mV | 0.0012 mV | slow | schematic |
| thd, 128 samples with 20 mVpp supply ripple | at most -62 dBc | -70.4 dBc | slow | schematic |
| psrr, worst of 10 seeds | at least 46 dB | 71.9 dB | tt, seed 6 | schematic |
| offset, worst of 20 seeds | at most 8 mV | 3.65 mV | tt, seed 6 | schematic |
| wake, first sample 3 us after power-down release | at most 0.7 mV | 0.0074 mV | fast | schematic |
| iactive, analyzer off | at most 1.0 mA | 0.498 mA | tt | schematic |
| standby (stretch) | at most 1 uA | 0.236 uA | fast | schematic |
| stability_dm, differential phase margin in hold | at least 60 deg | 88.0 deg | slow | schematic |
| stability_cm, common-mode phase margin, sample and hold | at least 45 deg | 73.5 deg | fast | schematic |
| bist, pass within 32 cycles | pass | pass at 26.3 cycles | every corner | schematic |
| bist_mc, 10 seeds | pass | pass | every seed | schematic |
| coverage (stretch), switch and capacitor faults | at least 90% | 40.4% (46 of 114) | tt | schematic |
| output_cm, the project's own row | at most 20 mV from 0.8 V | 80.1 mV | fast | schematic, open |
| model_thd | at most 3 dB | not built | | |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | |
| flow setup, hold and routing | no negative slack, no violation | not built | | |

The bist bench also prints the stimulus levels and the least margin of each pair of window comparators, measured at the comparator inputs.

| Corner | VTCM low / VDD | VTCM high / VDD | Difference margin | Common-mode margin | Peak common-mode excursion |
|---|---|---|---|---|---|
| tt | 0.3516 | 0.5485 | 88 mV | 619 mV | 24.3 mV |
| slow | 0.3539 | 0.5465 | 94 mV | 574 mV | 23.8 mV |
| fast | 0.3504 | 0.5493 | 76 mV | 595 mV | 40.1 mV |

The output common mode follows 4/9 of VDD, so it is 0.8 V only at 1.8 V. That reading of the specification is on the list of open items (signoff/pending), with the row output_cm that measures it.

The self-test detects 46 of the 114 faults of the list. Of the 68 misses, 46 are opens in one device of a transmission gate, whose partner still conducts. Four are a hold capacitor 30% high or low, which changes nothing that a flip-around hold produces, since the held voltage is the sampled charge over the same capacitor. The other 18 are shorts, among them S4 shorted, which leaves the outputs equal as they are anyway in test mode. S1n is outside the test path, as planned, and accounts for 14 of the misses. The coverage command prints every miss by name.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the digital cores |
| INP, INN | input | Differential input, 0.9 V common mode, 1.4 Vpp differential, driven through at most 200 ohm |
| OUTP, OUTN | output | Held output, 4/9 VDD common mode, 1 pF load each |
| IREF | input | 10 uA reference current sunk by the macro |
| CLK | input | 5 MHz clock, high is sample, low is hold |
| PD | input | High powers the macro down with every switch open and the outputs at VSS |
| TM | input | Test mode: S1t replaces S1n, and the analyzer and stimulus are powered |
| TMC | input | Stimulus level, high gives 0.35 VDD and low 0.55 VDD |
| CLR | input | Clears the analyzer latch while high |
| FAIL | output | Analyzer latch, high once the outputs have left either window |

The sequencer (rtl/bist_seq.sv) runs on CLK and drives TM, TMC and CLR. A requester holds its start input high until done rises, and then reads pass. Done and pass are cleared once start has been seen low, so a new request always waits for a new result.
