Second loops through the reference loop
=======================================

The reference loop holds the iref pin at a target by a pair whose mirror drives the unit gate.
Its first cut had 12 deg of phase margin at tt, and 30 deg once the tail was fixed
(``signoff sim signoff/shim.toml bias_loops --corner tt``, schematic).

Cause: two paths from the unit gate back into the pair closed loops of their own.

- The tail was a mirror of the unit gate. A higher gate raised the tail, both sides of the pair
  and so the current into the gate: a positive loop whose gain is about the gate voltage over
  nVt (4 to 9), delayed by the 10 kohm and the array's gate capacitance on vbn. The loop gain
  showed a resonance near 1.2 MHz.
- The target was vbc, which follows the gate through pbias and the cascode replica, so the pair
  saw the gate on both inputs, with the delay of the replica's node.

Fix: the tail is 26 kohm of rppd, which also starts the loop, and the target vtg is the
threshold-difference current in 42 kohm, which the unit gate does not move. The pin capacitor
grew from 4.5 to 8.4 pF. The margin is now 55.5 to 81.7 deg at the five corners and 55.5 to
63.1 deg at 1.08 V and 105 C.
