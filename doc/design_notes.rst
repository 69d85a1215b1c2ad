==============
Design notes
==============

Each note records a design failure met while building the blocks and the loop, with its cause
and its fix. Figures name the bench and corner that produced them, and all come from schematics.

1. DAC
======

1.1 Code polarity reversed
--------------------------
With one switching inverter a bit, a higher code gave a lower vfine, because a passive ladder
cannot undo the inversion. A minimum-size inverter on VDCO was placed ahead of each switch,
which costs 16 transistors.

1.2 DNL at the mid-code carry
-----------------------------
The first ladder showed 0.25 LSB of DNL at tt and 0.33 LSB at ss (bench dac). The switch
on-resistance (0.3 % of 2R) sits only in the legs and upsets the 2:1 ratio. The series units were
lengthened by 0.5 um, about half a switch resistance, and the DNL fell to 0.02 to 0.07 LSB over
the three corners.

1.3 Mismatch of narrow resistors
--------------------------------
With 1 um wide rppd units, six fixed mismatch seeds at tt reached 0.38 LSB of DNL. The units
were widened to 2 um (0.21 LSB worst of the same six seeds), at a cost of about 7600 um2.

1.4 Filter pole margin
----------------------
rppd (about 10 % plus its temperature coefficient) and cap_cmim (10 %) spread the pole by 1.48
times from ss to ff against the 1.67 times that the 6 to 10 MHz window allows. The pole is centred
so that the ss and ff poles have a geometric mean near 7.7 MHz. The wider resistors added
capacitance that lowered the pole, so the filter capacitor was trimmed from 20.4 um to 20 um a side.

2. Output buffer
================

2.1 First cut did not toggle
----------------------------
A 2 um pair at about 0.3 mA gave 0.28 V of CML swing, and inverters self-biased at mid-rail had
less than unity gain at 4 GHz, because the lv threshold of about 0.5 V leaves only 0.1 V of
overdrive there. A fanout-of-4 inverter delay of 124 ps at ss (ring oscillator at that corner) is
longer than half a 4.45 GHz period. The pair was widened to 4 um with 0.97 kohm loads and 0.8 mA,
the CML output is AC-coupled through 0.2 pF into a self-biased first inverter, and the chain tapers
by 2 or less.

2.2 Duty cycle at ss and 4.45 GHz
---------------------------------
The duty cycle wandered from 25 to 100 % and the output could stick, because signals that never
reached the rails let the mean level of the DC-coupled inverters drift. Keepers, a second CML
stage, a second coupled stage and local feedback resistors each lost gain or did no better. Making
the self-biased inverter and its copy larger with the same P/N ratio, so that their trip points
match, held the duty cycle at ss for 0.35 to 0.45 V pk a side.

2.3 Duty-cycle offset
---------------------
The resistor tail follows the higher gate, so the CML output is asymmetric and the duty cycle read
2 to 5 % high. An NMOS mirror tail did not remove it. The offset is trimmed with the P/N ratios of
the last two stages.

2.4 Short tail resistor
-----------------------
The 0.22 kohm tail resistor is only 0.6 um long, so contact resistance is about a third of it and
sets part of the tail current. This must be revisited when the block is drawn.
