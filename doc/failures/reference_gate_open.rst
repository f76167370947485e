Reference gate left open
========================

The first bias cell took iref into the reference diode on its own node, and the port vbn that
feeds the array's unit gates was connected to nothing else. The operating-point run at tt
showed vbn at 61 mV and 0.1 uA in a 16-unit cell instead of 16 uA.

Cause: the diode node and the vbn port were two nets, with no device between them.

Fix: the pin now drives the unit gates through a 10 kohm rppd, which with the array's gate
capacitance also filters the pin.
