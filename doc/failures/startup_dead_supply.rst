Power-up from a biased state
===========================

The first start-up bench fed iref from an ideal 10 uA source tied to a bench rail. With the
supply still at 0 V at the start of the transient, that source drove iref to 2.59 V and vbn to
2.49 V at ss_cold, so the power-up began from a biased reference and the figure did not show a
start from a dead supply.

Cause: an ideal current source has no compliance limit, and nothing in the bench tied its level
to vdd.

Fix: the bench's 10 uA now reaches iref through a PMOS mirror on vdd, so iref can never rise
above the supply, and it still sees the 10 Mohm and 1 pF source impedance. At the start of the
ss_cold transient iref now sits at -0.1 uV (``signoff sim signoff/shim.toml startup --corner
ss_cold``, schematic, with the operating point printed). Power-up is run with each of codes 0,
170 and 255 held, and the bench also prints the idle supply current over the last microsecond
of each run.
