* SHIM reference source on vdd

* nominal reference current, for every bench that includes this source
.param iref_nominal = 10u

* mirror drop
* 0.16 V in rdrop holds the mirror pair at about 0.18 V, 34 mV above its saturation voltage on
* fast devices at 105 C, and leaves 0.17 V to the output cascode with the pin 0.35 V below vdd.
.param source_drop = 0.16

* source mismatch
* Off, so that a Monte Carlo run spreads the DAC alone. A chip's reference has a tolerance of its
* own, and this mirror pair would add about 0.2 % of iref (one sigma).
.param source_mismatch = 0

* bench reference into the diode side
ireference cascode_gate 0 {iref_nominal}
rdrop mirror_gate cascode_gate {source_drop/iref_nominal}

* mirror pair
* 240/4 um: wide, so that 10 uA runs in weak inversion and the saturation voltage stays at 0.10 V
* on slow devices at -40 C and 0.15 V on fast devices at 105 C (160 um gave 36 instead of
* 44 Mohm there), and 4 um long for matching and output resistance.
xmirror_diode mirror_drain mirror_gate vdd vdd sg13_lv_pmos w=240u l=4u mm_ok={source_mismatch}
xmirror_out source_drain mirror_gate vdd vdd sg13_lv_pmos w=240u l=4u mm_ok={source_mismatch}

* cascodes
* 320/1 um: wide for a saturation voltage of 0.08 to 0.13 V (twice the width raised the output
* resistance from 31 to 44 Mohm on fast devices at 105 C), and 1 um long because 2 um gave
* 45 Mohm there. Each sits in a well on its own source, so that body effect does not lift its
* Vsg and squeeze the mirror pair's Vsd. With the pin 0.35 V below vdd the source keeps 44 Mohm
* on fast devices at 1.32 V and 105 C, and 84 Mohm on slow devices at 1.08 V and -40 C.
xcascode_diode mirror_gate cascode_gate mirror_drain mirror_drain sg13_lv_pmos w=320u l=1u mm_ok={source_mismatch}
xcascode_out source_out cascode_gate source_drain source_drain sg13_lv_pmos w=320u l=1u mm_ok={source_mismatch}

* sense the delivered current, then the pin's bench load
vsource source_out iref 0
csource iref 0 1p
