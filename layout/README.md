# SHIM current-cell array layout

The array is drawn by `shim_array.tcl` in Magic from the kit's device generators. Each of its 324
stacks is one copy of a generated unit (sg13_lv_nmos, w 4 um, l 2 um, gate contact below) beside
one copy of a generated cascode (w 2 um, l 1 um, gate contact above), on a 5.0 um by 7.2 um pitch.
The 256 active stacks form a 16 x 16 grid inside a ring of dummy stacks, whose every terminal is
tied to vss. A substrate tap strip runs under every row.

![The drawn array](../doc/shim_array.png)

The picture is written by `doc/layout_png.py` (`make layout-png`) from the GDS of `make layout`.

## Placement

Unary cell ck takes the stack at column (row + k) mod 16 of every row, so it has exactly one unit
in each row and each column. Its centroid is the centre of the grid, and a linear gradient in
either axis or a bowl (x² + y²) adds the same to every unary cell. The main diagonal holds the
binary cells in pairs mirrored about the centre: cb3 in rows 0, 3, 5, 6, 9, 10, 12 and 15, cb2 in
rows 2, 4, 11 and 13, cb1 in rows 1 and 14, cb0 in row 7 and the spare, drawn as a dummy, in row
8. The pairs of cb3 and cb2 have the unary cells' mean squared distance from the centre.

`make layout` prints the centroid of every cell against the centre of the grid:

| Cell | Units | x offset (um) | y offset (um) |
|---|---|---|---|
| c1 ... c15 | 16 each | 0 | 0 |
| cb3 | 8 | 0 | 0 |
| cb2 | 4 | 0 | 0 |
| cb1 | 2 | 0 | 0 |
| cb0 | 1 | -2.5 | -3.6 |
| spare | 1 | 2.5 | 3.6 |

A single unit cannot sit at the centre of an even grid, so half a pitch in each axis is the least
offset that cb0 can have.

It also writes `build/layout/placement.txt`, the row, column and cell of every unit, which
`model/gradient_inl.py` maps onto the selects for the model's threshold gradients.

## Routing

Each unary cell steps one column to the right from row to row, and wraps from the last column to
the first. Its middle node and its drain each run as a staircase: Metal2 risers from the stack
into the channel above, one Metal3 jog to the next column, and a riser down into the next row.
The jogs of one channel share two tracks, and the cell that wraps takes two more. The drain of
each unary cell leaves the first row downwards to its port. The binary lines follow the diagonal
on Metal4 with Metal5 jogs, and their drains leave at the bottom of the first column.

The gate rails run in Metal1 along every row and are fed from Metal2 spines, vbn on the left and
vbc on the right. In row 8 they are broken around the spare and bridged in Metal2. The tap strips
are joined by Metal1 spines on both sides.

| Port | Layer | Place |
|---|---|---|
| vss | Metal1 | left spine |
| vbn | Metal2 | left spine |
| vbc | Metal2 | right spine |
| c1 ... c15 | Metal2 | bottom edge, under column k |
| cb0 ... cb3 | Metal4 | bottom edge, under column 0 |

The ports are made in the schematic's order: vss vbn vbc c1 ... c15 cb0 cb1 cb2 cb3.

## Extraction

`extract.tcl` extracts capacitance and writes parallel devices as one line with M (ext2spice merge
aggressive). `merged_netlist.py` wraps that netlist in `.subckt shim_array` with the schematic's
ports and refuses it unless every cell comes out as exactly one unit line and one cascode line with
M equal to its unit count, so that a Monte Carlo run still treats each cell as m units. Every other
device must be a dummy on vss. Each line takes the name of its schematic device (xu8, xc8) and each
middle net the schematic's name (s8), so a bench probes the cells as it does in the schematic. Magic
puts the whole diffusion of a net on one of its devices, which M would then multiply, so the
junction areas are left to the model. The generator draws 0.34 um source and drain ends, which is
the model's own default, so the model's areas are the drawn ones.

`signoff/shim_array.toml` signs the array off on this merged netlist (`build/layout/shim_array_merged.spice`).

## Results

Run on 2026-12-20 with `signoff run signoff/shim_array.toml` (SIGNOFF PASS, 24 s).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (12 s) |
| LVS | 38 devices and 22 ports match (4 s) |
| Extraction | 2056 fF of wiring in the merged netlist (3 s) |
| Area | 12531 um² (95.8 um by 130.8 um) |
| `make layout` from a clean build | 10 s (drawing 2 s, extraction 7 s) |

The array's own row holds every drain at 0.55 V, feeds the gates from a replica in the bench (10
units under 10 cascodes taking 10 uA through 10 Mohm in parallel with 1 pF) and compares each
cell's current with its unit count times the mean unit current.

| Largest unary error (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Merged extraction (the sign-off row, at most 0.002) | 4.8e-11 | 4.9e-11 | 3.3e-11 |
| Schematic (`signoff sim ... --schematic`) | 3.5e-11 | 9.4e-12 | 4.7e-11 |
| Flat extraction with wire resistance (`signoff/shim_array_rc.toml`) | 4.4e-4 | 5.5e-4 | 3.5e-4 |

The merged netlist carries no resistance, so its cells differ only if they are wired wrongly, and
then by a whole unit. The flat extraction with wire resistance shows what the vss drop adds, which
is under a quarter of the bound. Seven or eight cells of one sign add up to 7.5 times the bound
to the INL along the ramp, which keeps the array's share at 0.015 LSB of the 0.1 LSB that the
static-linearity budget gives to all nominal systematic errors together.

## Switching order

A linear gradient cancels inside every unary cell, so the order in which the thermometer code
turns the cells on only has to deal with what remains. What remains of a smooth gradient is the
saddle term, which weights each cell by the sum of (x - xc)(y - yc) over its units. In pitches
this sum is 220, 116, 28, -44, -100, -140, -164, -172, -164, -140, -100, -44, 28, 116 and 220 for
c1 to c15. An order from the centre outwards (c8, c7, c9, c6, c10, ...), which suits a row
placement, takes the cells in rising order of this sum and adds it up along the ramp to an
end-point error of 864 pitch² times the gradient. `shim_core` uses the order c3, c4, c6, c2, c8,
c12, c1, c5, c7, c13, c11, c15, c9, c14, c10 for t1 to t15, which holds that error to 123, the
least of any order (a search over every subset of the cells gives the same bound). On the flat
extraction with wire resistance at tt it also lowers the peak running error from 0.0012 LSB to
0.0003 LSB.

## Times of a transient

For the array alone, the merged netlist runs near the schematic's speed. A 1 us transient of the
array at tt with 0.1 ns steps, run by hand in ngspice on one thread, took 6.3 s on the schematic,
9.0 s on the merged netlist and 104 s on Magic's flat netlist with the 648 devices on their own
lines.

# SHIM steering row layout

The 19 drivers and switch pairs of `shim_steer` are drawn by `shim_steer.tcl` from the kit's
generators, one column of 5.0 um a cell line, so that the row has the array's column pitch. Each
column holds a switch pair at its top and the pair's driver below it. Columns 1 to 15 carry the
unary lines c1 to c15, and columns 0, -1, -2 and -3 the binary lines cb3, cb2, cb1 and cb0. A
binary column also holds the dummy gates of its lines above its switches. The row is 99.0 um by
53.3 um.

![The drawn steering row](../doc/shim_steer.png)

## Placement

Every device is turned a quarter, so that its gate runs along the row and its source and drain
contacts lie in strips across the column. A switch is one generated device of 0.5 um by 1 um
fingers, as many fingers as the schematic's m, stacked upwards from the row's switch line. The
two switches of a pair stand side by side in the same orientation, the dump switch on the left
and the output switch on the right, with their sources joined above the fingers. Their drains
alternate with the sources, and the end stripes are drains, so the cell line carries the smaller
share of the diffusion.

Each binary switch has a second generated device of the same fingers above it, 16 less its
weight fingers (15, 14, 12 and 8 on b0 to b3), so that each binary sp and sn line carries
sixteen gates as a unary line does (see the note on the binary gate lines). Every stripe of
these dummy fingers is tied in Metal1 to the substrate tap above the switch band, so their
source, drain and bulk are on vss.

The driver stacks its ten devices one below the other, each centred in its column. The four vdrv
PMOS (hold and pull-up of sp, then pull-up and hold of sn) share one n-well that runs along the
whole row and is tied to vdrv by three tap strips. Below it come the two NMOS stacks on vss and the
input inverter, whose PMOS sits in a second n-well on vdd at the bottom of the row, 9 um from the
vdrv well. Devices of one net face each other and share a Metal1 fill, and every source faces its
rail. The switch band has a substrate tap above and below it, and the driver has two more.

## Routing

Each column has four vertical Metal2 tracks: sn, inb, sp and the select in. A gate reaches its
track through a Metal1 stub from its end contact. The two 4 um holds are gated through their
end contacts with a Metal3 hop, which is where sp and sn cross. sp and sn run on up to the gate
straps of the output and dump switches, and in a binary column the straps run on up to the
dummy fingers. The drains of each switch run up in Metal2 over the fingers to the vout and vg
buses (Metal3, 0.5 um wide), which run along the row above the switches and leave at its right
end towards the amplifier. Each unary source join is a Metal1 strip across the pair, and rises
in Metal2 to the top edge. A binary pair's gate straps pass where that strip would run, so its
sources are joined in Metal3 instead, and the line rises in Metal2 from the dump switch's source
strap to its own Metal3 track above the buses, runs to its port and rises in Metal4. The vss taps and the three vdrv rails are joined by Metal2 spines at
the left end.

## Ports

The cell lines leave the top edge at the array's own places, so the array stands directly on the
row and its drain ports land on the row's cell-line ports. The array's ports lie on its bottom
edge, so the row sits below it. In the row's frame every column's unary line is at 3.0 um from the
column's left edge, which is 0.48 um right of the array's drain port in its frame, so the row is
placed 0.48 um to the left of the array. This keeps the riser clear of the dump switch's drain
line.

| Port | Layer | Place |
|---|---|---|
| c1 ... c15 | Metal2 | top edge, x = 5.0 k + 3.0 um (array: 5.0 k + 2.52 um) |
| cb0, cb1, cb2, cb3 | Metal4 | top edge, x = 1.98, 1.48, 0.48, -0.52 um (array: 1.5, 1.0, 0.0, -1.0 um) |
| t1 ... t15, b0 ... b3 | Metal2 | bottom edge, in the column of the cell line each steers |
| vg, vout | Metal3 | right end of the buses |
| vdrv | Metal2 | left spine |
| vdd | Metal1 | left end of the bottom rail |
| vss | Metal2 | left spine |

The selects come out in the order of the cells, not of the code. Select tk steers the kth cell of
the switching order (t1 steers c3 in column 3, t7 steers c1 in column 1). The ports are made in
the schematic's order: c1 ... c15, cb0 ... cb3, t1 ... t15, b0 ... b3, vg, vout, vdrv, vdd, vss.

## Extraction

`extract.tcl` extracts the row as it does the array (`LAYOUT_CELL=shim_steer`), and
`merged_netlist.py --cell shim_steer` pairs every extracted line with one device of the
schematic by model, size and wiring. Each line takes the device's schematic path as its name
(`xst1.xout`, `xdt1.xpup`), and each inner net its path (`xdt1.inb`), so that ngspice, which joins
instance names with dots, reaches the extracted devices by the same names as in the schematic
(`@n.xdut.xcore.xsteer.xst1.xout.nsg13_lv_nmos[vth]`). It refuses the netlist unless every
switch comes out as one line with M equal to its schematic m, and every device is found exactly
once. The junction areas are left to the model, as for the array.

## Results

Run on 2026-12-20 with `signoff run signoff/shim_steer.toml` on the row of commit b9b5011, as
drawn here (SIGNOFF PASS, 83 s).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (11 s) |
| LVS | 236 devices and 43 ports match (2 s) |
| Extraction | 672 fF of wiring in the merged netlist, 236 device lines (2 s) |
| Area | 5277 um² |
| `make layout`, the row alone | drawing 1.3 s, extraction and merging 3.2 s |

Every sp and sn line carries 11.8 to 13.1 fF of wiring in the merged netlist, binary or unary.

The row's own bench (`bench/steer_carry.sp`) holds vg and vout at each corner's levels from the
whole DAC, sinks each cell's current from its line with the array's extracted wiring on it, feeds
vdrv through 3 kohm with 15 pF at the pin (the bias generator's on-switch replica and bypass), and
takes the selects through the 127 to 128 carry and back with 100 ps edges behind 2 kohm.

| Larger gate overdrive (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Smallest over the five pairs (the row, at least 0) | 30.5 | 27.9 | 40.1 |
| t8 | 30.5 | 27.9 | 40.1 |
| b3 | 39.7 | 37.6 | 51.3 |
| b2 | 42.5 | 40.0 | 53.4 |
| b1 | 45.1 | 42.4 | 57.4 |
| b0 | 42.3 | 39.0 | 52.7 |
| Schematic at tt (`signoff sim ... --schematic`), smallest | 37.1 | | |

The row alone has no estimated loads in its schematic, so the schematic figure is the higher one.
The schematic figure comes from `signoff sim signoff/shim_steer.toml steer --corner tt
--schematic --samples 0 -j 1` on the same commit. The binary pairs now switch as slowly as a
unary one, so they keep less overlap here than with bare lines (35.2 to 80.5 mV before), and
t8 keeps 1 to 3 mV less than before. The whole DAC with the row extracted is compared with the schematic row in the README.
