Design notes
============

Each note records a failure met while building a block, with its cause and the fix now in the circuit. Figures come from the unit benches of the block named, on the schematic.

VCMI sag under the sampling load
--------------------------------

Each sample phase S2 recharges both top plates, about 1.1 pF each, from their hold level VCMI + VOCM - 0.9 V back to VCMI. That is about 2 uA of pulsed average current at 1.62 V. A ladder tap of 30 kohm or more, as the plan first drew it, sags by tens of millivolts and takes the OTA input in hold toward the floor of the input pair. VCMI now has its own divider of about 2 kohm Thevenin with a 20 pF MOS capacitor, which costs about 170 uA at the typical corner. The sag is 1.3 mV at the typical corner and 3.3 mV at slow (bias unit bench). Because a 200 kHz filter at 2 kohm would need about 400 pF, the VCMI tap is filtered near 4 MHz only. Supply ripple that reaches VCMI is common to both top plates and is rejected by the differential hold.

Power-down leakage of short PMOS devices
----------------------------------------

pfet_01v8 at L = 0.15 um leaks about 76 nA/um at ff and 105 C. The logic PMOS devices of the clock generator and bias block now use L = 0.2 um and the rail switches L = 0.25 um, which brings their power-down current to a few nanoamperes.

Reference dividers opened at the wrong end
------------------------------------------

The first bias cut opened its dividers at the foot in power-down, so VCMI rested at VDD and fed the leakage of the LVT S2 switches, 387 nA at the fast corner. The dividers are now opened at the top, every tap rests at VSS, and the bias block draws 2.3 nA in power-down at the fast corner.

Fast start too short for the filter capacitors
----------------------------------------------

With 3 pF tap capacitors and a 0.76 us fast-start pulse, the 44 kohm ladder could not charge the taps within the pulse, and VOCM was 0.26% short 3 us after power-down release. The taps now use 1.5 pF behind 440 kohm (still near 200 kHz) and a pulse of about 1.1 us, which leaves every tap within 0.005%.

Stimulus ratios from whole resistor units
-----------------------------------------

Whole units of one size cannot give 0.35 and 0.55 VDD together better than 0.45%. The divider now contains a half unit made of two units in parallel and one shortened unit that makes up for the on-resistance of the bypass PMOS. Both levels are within 0.1% of their ratios at every corner.
