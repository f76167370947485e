Bias generator stuck with the pin at vdd
========================================

At ss, 1.08 V, -40 C with rppd low, the operating point at code 255 settled with the iref pin
20 mV below vdd, the unit gate at 0.278 V instead of 0.326 V, and the threshold-difference cell
off (development operating points at both end codes).

Cause: with the pin near vdd the source of the pair's pin-side device sits above its drain, so
the pair cannot raise the gate, and the gate never reaches the value at which the reference
branch takes the pin down. A thick-oxide start-up device from vdd to the gate, driven by the pin,
was too small to lift the gate on its own on cold slow devices, where its threshold is 0.76 V.

Fix: the start-up device is 40 um by 1 um, so with the pin at vdd it drives the gate past its
working value at every corner. In normal operation its gate-source voltage is the pin less the
gate, 0.25 to 0.35 V, far below its threshold, so it carries under a nanoampere into the 15 kohm
gate resistor. Both end codes now settle in the working state at every corner and at the
crossed corners, and the power-up bench starts from 0 V at codes 0, 170 and 255.
