Reference mirror ratio
======================

With the reference unit diode-connected, the linearity bench gave a span of 242 mV at ss_cold,
below the specification's 250 mV, although Rf is 1.09 kohm there. The unit current was 0.87 uA
at ss_cold, 0.95 uA at tt and 1.07 uA at ff_hot.

Cause: the diode sat at its own Vgs (0.24 V at tt, 0.32 V at ss_cold, 0.15 V at ff_hot) while
every array unit sits at about 0.18 V under its cascode. The 2 um unit loses about 8% of its
current for 0.1 V less drain voltage.

Fix: iref now enters through a cascode replica biased from vbc, and the pin drives the unit
gates. The reference unit's drain then sits where the array's do, and the unit current is
1.006, 1.000 and 1.067 uA at tt, ss_cold and ff_hot (operating point of the bias and array with
an ideal amplifier, a scratch deck not kept in the project).
At ff_hot the replica cascode runs out of drain voltage (the pin is only 0.15 V there), so 7%
remains, which moves the span but no linearity figure.
