* SHIM reduced-swing switch driver
.subckt shim_driver vdd vss vdrv in sp sn

* The output switch turns on at a low input level and the dump switch turns off at a high one,
* so both are on through every crossing, statically as well as in transit, and the cascode
* drain never loses its path.

* output path, low threshold
xnl a in vss vss sg13_lv_nmos w=1u l=0.13u
xpl a in vdd vdd sg13_lv_pmos w=0.3u l=0.3u

* dump path, high threshold, then a plain inverter
xnh c in vss vss sg13_lv_nmos w=0.3u l=0.3u
xph c in vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb b c vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb b c vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output inverters on vdrv
* strong pull-up, weak long pull-down: rising edges lead, so the two switches cross high
xnp sp a vss vss sg13_lv_nmos w=0.3u l=0.5u
xpp sp a vdrv vdd sg13_lv_pmos w=1u l=0.13u
xnn sn b vss vss sg13_lv_nmos w=0.3u l=0.5u
xpn sn b vdrv vdd sg13_lv_pmos w=1u l=0.13u
.ends shim_driver
