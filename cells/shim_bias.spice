* SHIM bias generator
.subckt shim_bias vdd vss iref vbn vbc vbamp vref vdrv

* reference: 10 units and 10 cascodes of the array's devices take iref at the unit density
* The pin drives the unit gates and the cascode holds the reference drain where the array's
* unit drains sit, so the mirror ratio holds at every corner.
xrefc iref vbc sref vss sg13_lv_nmos w=2u l=1u m=10
xref sref iref vss vss sg13_lv_nmos w=4u l=2u m=10

* gate line to the array through 10 kohm, which with the array's gates filters the pin
xrn iref vbn vss rppd w=0.5u l=20u

* PMOS mirror, 5 uA a device
xmir pbias iref vss vss sg13_lv_nmos w=4u l=2u m=5
xpd pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u

* cascode gate: replica cascode at the unit density on about 37 kohm, so every unit drain sits near 0.18 V
xpc vbc pbias vdd vdd sg13_lv_pmos w=4u l=2u
xcr vbc vbc sc vss sg13_lv_nmos w=2u l=1u m=5
xrc sc vss vss rppd w=0.5u l=54u

* amplifier bias: 5 uA into the device that the amplifier's tail and sink copy
xpa vbamp pbias vdd vdd sg13_lv_pmos w=4u l=2u
xna vbamp vbamp vss vss sg13_lv_nmos w=2u l=2u

* vref: long diode near its zero-temperature-coefficient density
xpr vref pbias vdd vdd sg13_lv_pmos w=4u l=2u m=2
xnr vref vref vss vss sg13_lv_nmos w=2.6u l=4u

* vdrv: on-switch replica at the unit density, on a diode of lower density than vref's,
* so the array's switch sources sit below vref by the difference of the two
xps vdrv pbias vdd vdd sg13_lv_pmos w=4u l=2u m=3
xsr vdrv vdrv vq vss sg13_lv_nmos w=1u l=1u m=15
xnq vq vq vss vss sg13_lv_nmos w=10u l=4u

* bypass
* vref: 0.6 pF beside the amplifier's input
* vdrv: 15 pF holds the drivers' supply through a carry, when up to 31 unit switch gates charge at once
xcvr vref vss cap_cmim w=20u l=20u
xcvd vdrv vss cap_cmim w=100u l=100u
.ends shim_bias
