Wide single-finger devices
==========================

A PMOS copy of 32 um by 2 um as one finger carried 5.0 uA from a 32 um diode, where two fingers
of 16 um carried 16.2 uA and eight fingers of 4 um 17.3 uA from the same diode. The bias
generator's levels came out far from their hand values while its copies were drawn that way,
and vref sat at the supply rail at every corner.

Cause: the kit's PSP model of sg13_lv_pmos and sg13_lv_nmos is not meant for one finger of that
width. A single finger of 16 um was within 4 % of two fingers of 8 um, a single finger of 32 um
was off by a factor of three (operating points at tt, 1.2 V, 27 C, drains at 0.7 V).

Fix: every device wider than 10 um is split with ``ng`` into fingers of at most 8 um, as the
amplifier's devices already were. The copies of one diode use the same finger width as the
diode.
