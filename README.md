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

RESULTS

## Use

`make typ` runs the whole macro at 27 C and 1.8 V and prints THD and settling. `make bist` runs the self-test at the typical corner and prints the latched result. `make test` runs the measurement tests with pytest and then `signoff run` on every configuration in signoff/.

The project needs ngspice (45) with XSPICE and d_cosim, Icarus Verilog (13, with its libvvp for d_cosim), Python 3 with numpy, scipy, matplotlib and pytest, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. The last line that `signoff run` prints decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which CI prints.

## Where things are

| Path | Contents |
|---|---|
| spice/ota.spice | Folded-cascode OTA with NMOS input pair |
| spice/cmfb.spice | Resistive-sense CMFB with lifted sense node |
| spice/tg.spice | LVT transmission gates, one subcircuit per switch size |
| spice/flip.spice | Flip-around switches S1n, S1t, S2, S3, S4 and the hold capacitors |
| spice/sh_core.spice | Core: OTA, CMFB, flip-around network, power-down clamps |
| spice/clkgen.spice | Non-overlapping clock phases, split by TM, gated by PD |
| spice/bias.spice | IREF mirrors, reference levels with filters and fast start, power-down |
| spice/stimulus.spice | Switched PMOS divider giving VTCM |
| spice/analyzer.spice | Self-test analyzer with window comparators and SR latch |
| spice/hohold.spice | Top level |
| rtl/bist_seq.sv | Self-test sequencer |
| benches/ | ngspice benches run by signoff, and unit benches of single blocks |
| hohold/ | Measurement code that turns bench waveforms into figures |
| tools/gmid.py | gm/ID table generator (`make gmid` writes build/gmid/) |
| signoff/ | Sign-off configuration, the locked limits and the list of open items |
| doc/ | Design review table and design notes |
