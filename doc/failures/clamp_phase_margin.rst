Low-supply clamp phase margin
=============================

The first stability bench of the bias generator's loops gave the low-supply clamp 35.7 to 41.3
deg of phase margin at 1.08 V and 105 C, where it draws current, against the 45 deg of its row
(``signoff sim signoff/shim.toml bias_loops --samples 0`` at ss_cold, ss_cold_low_res, ff_hot and
ff_hot_low_supply_high_res with ``--at vdd=1.08 --at temp=105``, 2026-12-20, schematic with the
array extracted). The reference follower loop met its row at every corner.

Cause: the clamp loop had no dominant pole. Its low-frequency gain is about 17 dB and it crossed
unity near 10 MHz, where the comparator's load, the ptat diode and vref all add phase. vref and
the comparator's lifted input move together, so the loop closes through two paths, four ptat
copies through vref and one through the lift.

Fix: the vref bypass grew from 0.6 pF to 5.4 pF (60 by 60 um of cmim). It slows the four-copy
path through vref, so the one-copy lift crosses unity instead, and the clamp has 59.1 deg or
more at every process and rppd corner at 1.08 V and 105 C (``signoff run signoff/shim.toml`` on
2026-12-20 at commit 6a3b649). Below about 2.5 pF of total vref capacitance the margin falls
under 45 deg. The clamp is sensitive to capacitance on its own nodes: about 1 pF more on the
comparator's load brought it to a few degrees in a scratch run, so the nodes must stay short
when the bias generator is drawn.
