Array layout and its extraction
===============================

Three faults were met while the current-cell array was drawn and extracted.

Redrawing over the last run. Magic's ``load`` read the previous run's cells from
``build/layout``, and the script painted the new array over the old one. A layout with a planted
fault then held both sets of binary lines, and LVS reported cb1 and cb2 shorted. Fix: the script
deletes its cells before it draws.

Junction areas multiplied in the merged netlist. Magic puts a net's whole diffusion on one of
its devices, and the merged line's M then multiplies it (35 um2 x 16 on a middle node, 1454 um2 x
16 on vss). Fix: ``layout/merged_netlist.py`` drops the junction areas. The generator draws
0.34 um source and drain ends, the model's own default, so the model's areas equal the drawn ones.

A failing fault build is no catch. With ``build = "make layout"`` the build itself refused the
faulty array, because the merge checks each cell's unit count, and signoff counts a failed build
as no catch. Fix: the LVS fault rebuilds only the GDS, and a second fault entry runs
``make layout`` as a command and checks its refusal.
