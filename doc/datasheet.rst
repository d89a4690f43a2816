hohold datasheet
================

Description
-----------

hohold is a fully differential flip-around sample-and-hold macro for SKY130 and the input stage of a 10-bit ADC. It samples a 1.4 Vpp differential input at 5 MS/s on two 1 pF MIM hold capacitors with bottom-plate sampling. In the hold phase it flips the capacitors around a folded-cascode OTA, which drives a 1 pF load on each output with its common mode at the VCM input. The macro runs from 1.62 to 1.98 V over -20 to 105 C. It has a power-down input and a common-mode self-test, in which a switched PMOS divider applies two common-mode levels to both inputs and an analyzer latches FAIL whenever the outputs leave a window around VCM or move apart.

.. code-block:: text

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

The core (OTA, CMFB, switches and hold capacitors) is drawn. The bias block, clock generator, stimulus divider and analyzer are schematics placed beside it, and the self-test sequencer is synthesised logic on the same supply.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the digital cores and carrying their ripple
   * - INP, INN
     - input
     - Differential input, 0.9 V common mode, 1.4 Vpp differential, driven through at most 200 ohm
   * - OUTP, OUTN
     - output
     - Held output with its common mode at VCM, 1 pF load each
   * - VCM
     - input
     - 0.8 V output common-mode reference from the ADC's reference. Its load steps only when PD or TM changes.
   * - IREF
     - input
     - 10 uA reference current sunk by the macro. While PD is high the macro holds IREF at VSS, so a reference left on keeps driving its 10 uA through the macro.
   * - CLK
     - input
     - 5 MHz clock, high is sample and low is hold
   * - PD
     - input
     - Power-down while high
   * - TM
     - input
     - Test mode while high. S1t replaces S1n, and the analyzer and stimulus are powered.
   * - TMC
     - input
     - Stimulus level select, high gives 0.35 VDD and low gives 0.55 VDD
   * - CLR
     - input
     - Clears the analyzer latch while high
   * - FAIL
     - output
     - Analyzer latch, high once the outputs have left either window

Operation
---------

While CLK is high, S1n connects each bottom plate to its input, S2 holds each top plate at VCMI (0.75 VDD) and S4 shorts the outputs together at VCM. S2 opens first on P1E, which fixes the sampling instant independently of the signal, and S1 opens after it. After the non-overlap, S3 connects each bottom plate to the output on its own side and closes the loop around the OTA. The held output is then the sampled differential input. The ADC reads it 90 ns after the CLK falling edge at the pin, and every figure below is read at that instant.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Phase
     - Switches closed
     - Timing
   * - p1 (sample)
     - S1n (TM low) or S1t (TM high), and S4
     - CLK high, less the non-overlap
   * - p1e (early)
     - S2
     - Falls at least 1 ns before p1
   * - p2 (hold)
     - S3
     - Rises at least 1 ns after p1 falls and ends before p1 rises

The top plates are released a fixed time before the 50% crossing of P1E, because the PMOS of S2 turns off first. The function bench fits that time as 2.18 ns at tt, 3.27 ns at slow and 1.72 ns at fast (runs C1 to C3). A constant delay shifts every sample alike and adds no error.

Electrical characteristics
--------------------------

Each row below is a row of the sign-off configuration. Unless a row says otherwise, it is held at three corners, tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, resistors and capacitors low). Minimum and maximum are taken over those corners, and typical is the tt figure. For the mismatch rows, minimum and maximum are taken over the fixed seeds at tt and typical is their mean. Where the tt figure is itself the extreme, the cell names the corner. Figures are differential (OUTP - OUTN) unless the row says otherwise.

"Extracted core" means that the core was simulated from the netlist that Magic extracts from its layout, with the bias block, clock generator, stimulus and analyzer as schematics. The runs are listed at the end of this manual. Runs T3 and C1 to C3 simulate the same benches and netlists at the same corners and agree to the digits printed here, and the table cites the corner runs because they record every corner. The model rows compare the model with the extracted core, and the flow rows come from the sequencer's routed layout.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 10 10 10 10 10

   * - Parameter
     - Row
     - Limit
     - Min
     - Typ
     - Max
     - Source
     - Run
   * - Held output minus sampled input, worst of 16 samples
     - function_typ (tt), function
     - at most 10 mV
     - 1.75 mV
     - 1.88 mV
     - 2.17 mV
     - extracted core
     - C1 to C3
   * - Held output common mode minus VCM, worst of 16 samples
     - output_cm
     - at most 20 mV
     - 0.87 mV
     - 1.10 mV
     - 1.41 mV
     - extracted core
     - C1 to C3
   * - Hold settling error 90 ns after the hold begins, full-scale step
     - settle
     - at most 0.7 mV
     - 0.00078 mV
     - 0.0011 mV
     - 0.0015 mV
     - extracted core
     - C1 to C3
   * - Hold settling error as in settle, fast devices at 105 C with VDD at 1.62 V
     - settle_lowv
     - at most 0.7 mV
     -
     -
     - 0.0022 mV
     - extracted core
     - T3
   * - THD of 128 coherent samples, 1.4 Vpp at 507.8125 kHz, 20 mVpp 1 MHz VDD ripple
     - thd
     - at most -62 dBc
     - -89.8 dBc
     - -86.2 dBc
     - -69.3 dBc
     - extracted core
     - C1 to C3
   * - THD as in thd, fast devices at 105 C with VDD at 1.62 V
     - thd_lowv
     - at most -62 dBc
     -
     -
     - -77.5 dBc
     - extracted core
     - T3
   * - Differential rejection of a 20 mVpp 1 MHz VDD ripple, 30 seeds at tt
     - psrr
     - at least 46 dB
     - 69.7 dB
     - 81.0 dB
     - 95.7 dB
     - extracted core
     - M2
   * - Differential output offset magnitude before trim, 100 seeds at tt
     - offset
     - at most 8 mV
     - 0.0082 mV
     - 1.19 mV
     - 3.48 mV
     - extracted core
     - M1
   * - First held sample 3 us after power-down release, error against its settled value
     - wake
     - at most 0.7 mV
     - 2.8e-7 mV
     - 3.2e-7 mV
     - 0.00056 mV
     - extracted core
     - C1 to C3
   * - Active supply current, analyzer off
     - iactive (binds at tt)
     - at most 1.0 mA
     - 0.447 mA
     - 0.495 mA
     - 0.549 mA
     - extracted core
     - C1 to C3
   * - Standby supply current, PD high
     - standby (stretch, binds at fast)
     - at most 1 uA
     - 0.0073 uA
     - 0.0078 uA
     - 0.026 uA
     - extracted core
     - C1 to C3
   * - Phase margin of the differential hold loop with 1 pF loads
     - stability_dm
     - at least 60 deg
     - 86.3 deg
     - 87.6 deg
     - tt
     - extracted core
     - C1 to C3
   * - Phase margin of the common-mode loop, worse of sample and hold
     - stability_cm
     - at least 45 deg
     - 73.2 deg
     - 77.7 deg
     - 84.1 deg
     - extracted core
     - S1 to S3
   * - Self-test reports pass on a fault-free macro within 32 clock cycles
     - bist
     - pass
     -
     - pass at 26.3 cycles at every corner
     -
     - extracted core
     - C1 to C3
   * - Self-test reports pass within 32 clock cycles, 30 seeds at tt
     - bist_mc
     - pass at every seed
     -
     - pass at 30 of 30 seeds
     -
     - extracted core
     - M3
   * - Switch and capacitor faults detected by the self-test, at tt
     - coverage (stretch)
     - at least 90%
     -
     - 40.35% (46 of 114)
     -
     - faults planted in the extracted core
     - T3
   * - The core alone with the bias block and clock generator, hold settling error at 90 ns into 1 pF
     - core_settle
     - at most 0.7 mV
     -
     - 0.0011 mV
     - tt
     - extracted core
     - T3
   * - THD of the real-number model against the transistors at the same corner, on a 48-sample record
     - model_thd
     - at most 3 dB
     - 0.01 dB
     - 0.22 dB
     - 0.40 dB
     - model and extracted core
     - T3
   * - THD of the model fitted at the corner, on the test of the row thd
     - model_thd_limit, model_thd_typ (tt)
     - at most -62 dBc
     - -89.4 dBc
     - -86.6 dBc
     - -69.3 dBc
     - model
     - T3
   * - Failed checks of the self-checking sequencer bench around the model (36 checks)
     - logic_bench
     - 0
     -
     - 0
     -
     - RTL and model
     - L1
   * - Sequencer outputs unknown after reset
     - logic_reset
     - 0
     -
     - 0
     -
     - RTL
     - L1
   * - Worst setup slack of the sequencer, slow and fast Liberty, 5% derate
     - flow_setup_slow, flow_setup_fast
     - at least 0 ns
     - 156.85 ns (slow)
     -
     - 158.65 ns (fast)
     - routed layout
     - F1
   * - Worst hold slack of the sequencer, slow and fast Liberty, 5% derate
     - flow_hold_slow, flow_hold_fast
     - at least 0 ns
     - 0.144 ns (fast)
     -
     - 1.391 ns (slow)
     - routed layout
     - F1
   * - Violations left after detailed routing of the sequencer
     - flow_route
     - 0
     -
     - 0
     -
     - routed layout
     - F1

CI runs the first 10 seeds of psrr and the first 20 of offset, as the rows ask, and its worst figures are 73.2 dB and 3.37 mV (run T3). Run M2 read each seed's rejection from 25 held samples after 5 skipped, before the psrr bench was cut to 10 samples after 3, which moves the rejection by at most 0.51 dB over the first ten seeds (Design notes, section CI on two cores). The common-mode margin of stability_cm is the worse of four cases, sample and hold, each with the loop broken at the CMFB output and at the sink gates. The hold case sets it at tt and fast, and the sample case at slow, where the sample-phase margin is 84.1 degrees (runs S1 to S3).

The model's parameters are fitted at each corner from short runs of the whole macro with the extracted core, placed as in every bench (held transfer over the swing, held values on ramps of both slopes at two supplies, a full-scale hold step, the clock generator's edges), and from a run of the analyzer with the bias block for its trip points. The model then runs the test of the row thd, where its THD is -86.6 dBc at tt, -69.3 dBc at slow and -89.4 dBc at fast (run T3). For the row model_thd the model and the transistors both run a shorter coherent record of 48 samples holding 5 cycles at 520.8 kHz with the same ripple, on which the transistors read within 0.42 dB of the 128-sample test (Design notes, section CI on two cores). On that record the model reads -86.45 dBc against -86.22 dBc at tt, -69.06 dBc against -69.07 dBc at slow, and -89.61 dBc against -90.02 dBc at fast (run T3). In these runs the core's parallel fingers are merged into one device each, which is the same circuit without mismatch. The sequencer's flow uses the kit's ss_n40C_1v60 and ff_100C_1v95 Liberty, the nearest to the slow and fast corners, with a 200 ns clock and 0.5 ns of uncertainty.

The macro drives current out of the VCM pin into the ADC's reference, which must sink it. This current is 0.98 uA in normal operation at tt and 1.26 uA at fast (runs C1 and C3), 2.36 uA in test mode at tt (run D3), and 0.0098 nA in power-down at fast (run C3).

Typical performance
-------------------

The hold below is the last of five periods with a full-scale DC input (1.25 V on INP and 0.55 V on INN), simulated with a 50 ps time step (run D1). The error is taken against the output 480 ns into the same hold, and it stays below 0.7 mV from 42 ns after the CLK falling edge.

.. image:: datasheet_hold.png
   :alt: held output and its settling error in one hold, extracted core at tt

The spectrum and the THD sweeps below come from the real-number model fitted at tt (run X2), because records of this length are too long for a transistor run. The spectrum holds 1024 samples of a 1.4 Vpp sine at 502.9 kHz (103 cycles) with the 20 mVpp ripple, and its THD is -88.3 dBc. The squares are the thd bench on the extracted core at the three corners (run CI). The step at 507.8 kHz comes from the ripple, whose products fall near the harmonic bins of 13 cycles in 128 samples.

.. image:: datasheet_spectrum.png
   :alt: output spectrum of 1024 held samples from the model

.. image:: datasheet_thd.png
   :alt: THD of the model against input frequency, with the transistor figures at 507.8125 kHz

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the noise of the held output is an estimate. It is the sum in power of two parts. The first is the noise of the hold configuration, with the core held in its hold phase by DC phase levels, biased by the bias block and loaded with 1 pF on each output, from a .noise analysis of OUTP - OUTN integrated from 1 kHz to 10 GHz. This covers the OTA, the CMFB and its poly sense resistors, the closed switches and the bias lines over the closed-loop bandwidth. The second is the kT/C noise that the two hold capacitors keep when S2 opens, 2kT/Cs with Cs = 1 pF. The estimate leaves out the noise of the next stage's sampling.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part, tt, extracted core
     - Figure
     - Run
   * - Output noise in hold, 1 kHz to 10 GHz
     - 197 uV rms
     - D2
   * - Sampled kT/C noise, 2kT/Cs at 27 C
     - 91.0 uV rms
     -
   * - Estimate of the held output noise
     - 217 uV rms
     - D2
   * - Signal-to-noise ratio for a 1.4 Vpp differential sine
     - 67.2 dB
     - D2

The output density in hold is 21 nV/√Hz at 10 MHz and falls by 3 dB near 50 MHz, the closed-loop bandwidth. Below 1 MHz it rises as flicker noise to 322 nV/√Hz at 1 kHz. The band from 1 kHz to 1 MHz holds 41 uV rms of the total, and an integration that starts at 100 kHz reads 2 uV less. The same run reads 76 uV rms for the voltage across the two hold capacitors in the sample phase, integrated from 1 kHz to 100 GHz. This is below the kT/C figure because part of the charge noise shares the top-plate parasitic capacitance, so the kT/C figure is the one used.

A res_high_po unit of the sense string (w = 0.35 um, l = 50 um, 50.7 kohm) gives the same thermal noise density as an ideal resistor of its value in the same run (ratio 1.000), so the poly resistors make noise in .noise. The run uses the sparse solver, because KLU gives wrong .noise results.

Power-down and wake-up
----------------------

While PD is high, the bias block and every ladder are off, the clock generator stops with every switch open, and the outputs are pulled to VSS. The row standby counts the current of the VDD pin alone. The VCM pin current is given under Electrical characteristics, and IREF still takes the reference's current, as the section Pins says. When PD falls, a fast-start pulse from an RC delay in the bias block bypasses the filter resistors of the bias lines for about 1 us, so that every tap is settled before the first hold that the row wake judges. The CMFB loop starts from outputs at VSS.

Self-test
---------

In test mode, S1t replaces S1n on both sides, so the pins may stay driven. The stimulus divider gives 0.35 VDD while TMC is high and 0.55 VDD while it is low, and both levels go to both inputs. A fault-free macro holds a zero difference at a common mode near VCM. The analyzer takes the outputs halfway to VDD and makes two checks, each a pair of comparators whose thresholds are ratios of VDD. The difference check trips when the magnitude of OUTP - OUTN exceeds about 30 mV. The common-mode check trips when the common mode moves more than about VDD/12 from VCM. Either check sets the FAIL latch, which only CLR clears. S1n is outside the test path.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 20 20 20

   * - Corner
     - VTCM low / VDD
     - VTCM high / VDD
     - Difference margin
     - Common-mode margin
     - Peak common-mode excursion from VCM
   * - tt
     - 0.3520
     - 0.5483
     - 88 mV
     - 308 mV
     - 25.4 mV
   * - slow
     - 0.3548
     - 0.5461
     - 94 mV
     - 282 mV
     - 27.2 mV
   * - fast
     - 0.3505
     - 0.5492
     - 75 mV
     - 299 mV
     - 31.7 mV

The margins are the least distance of each comparator pair's inputs from their thresholds while the analyzer watches (runs C1 to C3, extracted core).

The sequencer runs on CLK and drives TM, TMC and CLR. FAIL reaches it through two flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK
   * - rst_n
     - input
     - Asynchronous reset while low
   * - start
     - input
     - Request, a level from any clock domain, counted once two CLK edges in a row agree
   * - fail
     - input
     - FAIL of the analyzer
   * - tm, tmc, clr
     - output
     - TM, TMC and CLR of the macro
   * - done
     - output
     - Set when the result is registered
   * - pass
     - output
     - Valid while done is high, high when FAIL was never seen

Cycles are counted from the CLK edge at which the sequencer accepts start.

.. list-table::
   :header-rows: 1
   :widths: 12 8 22 8 50

   * - Cycles
     - TM
     - TMC
     - CLR
     - Action
   * - 0 to 3
     - 1
     - 1
     - 1
     - Stimulus, analyzer and sample-and-hold settle on the low level
   * - 4 to 19
     - 1
     - toggles at each rising edge
     - 0
     - Each sample phase starts on the other level, and the latch watches every transition
   * - 20 to 22
     - 1
     - 1
     - 0
     - The last hold is checked and FAIL crosses the synchroniser
   * - 23
     - 0
     - 1
     - 1
     - pass = not FAIL is registered and done is set

A requester holds start high until done rises and then reads pass. done and pass are cleared once start has been seen low, so a new request always waits for a new result. In the bist bench, done rises 26.3 cycles after start at every corner, which includes the start synchroniser.

.. image:: datasheet_bist.png
   :alt: self-test waveforms with TM, TMC, CLR, FAIL, DONE and PASS, extracted core at tt

The self-test detects 46 of the 114 faults of the project's switch and capacitor list, planted in the extracted core. Of the 68 misses, 46 are opens in one device of a transmission gate, whose partner still conducts. Four are a hold capacitor 30% high or low, which a flip-around hold does not show, since the held voltage is the sampled charge over the same capacitor. The other 18 are shorts. S1n is outside the test path and accounts for 14 of the misses. The coverage command prints every miss by name.

Layout
------

The core is drawn with gdstk and measures 67.2 um by 236.8 um (15,900 um²). The input pair is a common-centroid quad with dummies. The eight 250 fF MIM units of the two hold capacitors form a common-centroid array with a dummy ring. The folding sources and the common-mode sinks are interdigitated, and the CMFB sense and lift resistors are matched units placed side by side. Every port is labelled on metal in the top cell, including the loop-break ports OAP, OAN and CMO that the top level ties to OUTP, OUTN and CMC. In run CI, DRC found no violation, LVS matched 88 devices and 26 ports, and the capacitance-only extraction gave 1398 fF of wiring.

.. image:: sh_core_layout.png
   :alt: layout of the core

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - CI
     - The CI script on a clean clone of commit 1e98559 with an empty HOME, in which ``signoff run`` ended SIGNOFF PASS on both sign-off configurations (2026-12-24)
   * - C1 to C3
     - The corner runs at tt, slow and fast, recorded in the document Corner runs
   * - M1 to M3
     - The mismatch runs of offset (100 seeds), psrr (30 seeds) and bist (30 seeds) at tt, recorded in the document Mismatch runs
   * - D1 to D3, X2
     - ``make datasheet`` in a checkout of commit bc9dba5 whose only uncommitted change was to the design notes, in 11 minutes on 3 of 8 cores shared with the corner runs C1 to C3. It runs ``signoff sim signoff/hohold.toml`` on the benches datasheet_hold (D1), datasheet_noise (D2), bist with ``--samples 0`` (D3) and model (X2), all at tt, and tools/datasheet.py, which drew the plots of this manual.
   * - T3
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 4d10fed with an empty HOME, in which ``signoff run`` ended SIGNOFF PASS on both sign-off configurations (2026-12-24)
   * - L1, F1
     - The logic and flow benches in run CI
   * - S1 to S3
     - The stability bench at tt, slow and fast in run CI, after the sample-phase case of the bench was mended

``make picture`` draws the layout picture.
