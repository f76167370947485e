* SHIM reference source on vdd
* A low-voltage cascoded PMOS mirror, as a chip's reference reaches the iref pin. It sources
* iref_nominal with 44 Mohm or more while the pin sits 0.35 V below vdd (slow devices at 1.08 V
* and -40 C, fast devices at 1.32 V and 105 C).
.param iref_nominal = 10u

* mirror Vsd, set by the bench reference in rdrop
* 0.16 V keeps the mirror pair 30 to 40 mV above their saturation voltage at 105 C and leaves
* 0.19 V to the output cascode when the pin is 0.35 V below vdd.
.param source_drop = 0.16

* mismatch of the source itself
* Off by default, so that a Monte Carlo run spreads the DAC alone. A chip's reference has its own
* tolerance, and the mirror's weak-inversion gm/Id would add about 0.3 % to the span's sigma.
.param source_mismatch = 0

* bench reference into the diode side
ireference cascode_gate 0 {iref_nominal}
rdrop mirror_gate cascode_gate {source_drop/iref_nominal}

* mirror pair: 240/4 um, long for output resistance and wide for weak inversion (Vdsat 0.15 V at 105 C)
xmirror_diode mirror_drain mirror_gate vdd vdd sg13_lv_pmos w=240u l=4u mm_ok={source_mismatch}
xmirror_out source_drain mirror_gate vdd vdd sg13_lv_pmos w=240u l=4u mm_ok={source_mismatch}

* cascodes: 320/1 um, short for a small Vsg at the low current density, wide for a small Vdsat
* Each sits in its own well on its source, so that body effect does not eat the mirror's Vsd.
xcascode_diode mirror_gate cascode_gate mirror_drain mirror_drain sg13_lv_pmos w=320u l=1u mm_ok={source_mismatch}
xcascode_out source_out cascode_gate source_drain source_drain sg13_lv_pmos w=320u l=1u mm_ok={source_mismatch}

* sense the delivered current, then the pin's bench load
vsource source_out iref 0
csource iref 0 1p
