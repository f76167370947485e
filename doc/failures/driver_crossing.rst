Driver crossing low
===================

The first driver buffered its input with two inverters and drove each switch gate from an
inverter on vdrv. A DC sweep of the code through the whole DAC at tt showed the cascode drain
of the switching cell falling to 20 uV while its select passed mid-supply, so both switches
were off at once. In a transient the same state pulls the cascode and the unit out of
saturation and kicks vg.

Cause: an inverter supplied from vdrv switches when its input passes about 0.4 V, well below
the 0.6 V at which the full-swing inverters before it cross. Both vdrv inverters therefore saw
a high input at the crossing and pulled both gates low. Sizing the pull-downs weak only skews
the edges and does not move the static crossing.

Fix: the output switch is now driven through a low-threshold inverter and the dump switch through
a high-threshold one, so the output switch turns on at about 0.51 V and the dump switch turns
off at about 0.65 V at tt (0.52 and 0.54 V at ss_cold, 0.48 and 0.80 V at ff_hot, from a DC
sweep of one driver on each corner's vdrv, a scratch deck not kept in the project). Both
switches are on between the two. The pull-downs on vdrv stay weak so that the crossing is high
in transit too.

This driver was later replaced by a cross-coupled one (see the note on the driver breaking before
it makes), because its crossing held in a DC sweep but not in transit.
