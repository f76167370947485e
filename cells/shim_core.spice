* SHIM core, loop open between vn and vg
.subckt shim_core vdd vss iref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 vn vg vout

xbias vdd vss iref vbn vbc vbamp vref vdrv shim_bias
xarray vss vbn vbc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3 shim_array
xamp vdd vss vref vn vg vout vbamp shim_amp

* unary cells in switching order
* Each unary cell has one unit in every row and column of the drawn array, so a linear gradient
* cancels inside every cell. The order keeps the end-point error of the cells' xy (saddle)
* gradient terms along the thermometer ramp within 123 unit pitches squared, against 864 for
* an order from the centre outwards.
xdt1 vdd vss vdrv t1 spt1 snt1 shim_driver
xst1 c3 spt1 snt1 vg vout vss shim_switch weight=16
xdt2 vdd vss vdrv t2 spt2 snt2 shim_driver
xst2 c4 spt2 snt2 vg vout vss shim_switch weight=16
xdt3 vdd vss vdrv t3 spt3 snt3 shim_driver
xst3 c6 spt3 snt3 vg vout vss shim_switch weight=16
xdt4 vdd vss vdrv t4 spt4 snt4 shim_driver
xst4 c2 spt4 snt4 vg vout vss shim_switch weight=16
xdt5 vdd vss vdrv t5 spt5 snt5 shim_driver
xst5 c8 spt5 snt5 vg vout vss shim_switch weight=16
xdt6 vdd vss vdrv t6 spt6 snt6 shim_driver
xst6 c12 spt6 snt6 vg vout vss shim_switch weight=16
xdt7 vdd vss vdrv t7 spt7 snt7 shim_driver
xst7 c1 spt7 snt7 vg vout vss shim_switch weight=16
xdt8 vdd vss vdrv t8 spt8 snt8 shim_driver
xst8 c5 spt8 snt8 vg vout vss shim_switch weight=16
xdt9 vdd vss vdrv t9 spt9 snt9 shim_driver
xst9 c7 spt9 snt9 vg vout vss shim_switch weight=16
xdt10 vdd vss vdrv t10 spt10 snt10 shim_driver
xst10 c13 spt10 snt10 vg vout vss shim_switch weight=16
xdt11 vdd vss vdrv t11 spt11 snt11 shim_driver
xst11 c11 spt11 snt11 vg vout vss shim_switch weight=16
xdt12 vdd vss vdrv t12 spt12 snt12 shim_driver
xst12 c15 spt12 snt12 vg vout vss shim_switch weight=16
xdt13 vdd vss vdrv t13 spt13 snt13 shim_driver
xst13 c9 spt13 snt13 vg vout vss shim_switch weight=16
xdt14 vdd vss vdrv t14 spt14 snt14 shim_driver
xst14 c14 spt14 snt14 vg vout vss shim_switch weight=16
xdt15 vdd vss vdrv t15 spt15 snt15 shim_driver
xst15 c10 spt15 snt15 vg vout vss shim_switch weight=16

* binary cells
xdb0 vdd vss vdrv b0 spb0 snb0 shim_driver
xsb0 cb0 spb0 snb0 vg vout vss shim_switch weight=1
xdb1 vdd vss vdrv b1 spb1 snb1 shim_driver
xsb1 cb1 spb1 snb1 vg vout vss shim_switch weight=2
xdb2 vdd vss vdrv b2 spb2 snb2 shim_driver
xsb2 cb2 spb2 snb2 vg vout vss shim_switch weight=4
xdb3 vdd vss vdrv b3 spb3 snb3 shim_driver
xsb3 cb3 spb3 snb3 vg vout vss shim_switch weight=8

* estimated wire loads
* vg and vout buses along the 19 switch pairs: 300 um of Metal2 at about 0.15 fF/um
xwvg vg vss cparasitic c=45f
xwvout vout vss cparasitic c=45f
* vdrv runs along all 19 drivers
xwvdrv vdrv vss cparasitic c=60f
* gate lines from each driver to its switch pair, about 80 um
xwspt1 spt1 vss cparasitic c=12f
xwsnt1 snt1 vss cparasitic c=12f
xwspt2 spt2 vss cparasitic c=12f
xwsnt2 snt2 vss cparasitic c=12f
xwspt3 spt3 vss cparasitic c=12f
xwsnt3 snt3 vss cparasitic c=12f
xwspt4 spt4 vss cparasitic c=12f
xwsnt4 snt4 vss cparasitic c=12f
xwspt5 spt5 vss cparasitic c=12f
xwsnt5 snt5 vss cparasitic c=12f
xwspt6 spt6 vss cparasitic c=12f
xwsnt6 snt6 vss cparasitic c=12f
xwspt7 spt7 vss cparasitic c=12f
xwsnt7 snt7 vss cparasitic c=12f
xwspt8 spt8 vss cparasitic c=12f
xwsnt8 snt8 vss cparasitic c=12f
xwspt9 spt9 vss cparasitic c=12f
xwsnt9 snt9 vss cparasitic c=12f
xwspt10 spt10 vss cparasitic c=12f
xwsnt10 snt10 vss cparasitic c=12f
xwspt11 spt11 vss cparasitic c=12f
xwsnt11 snt11 vss cparasitic c=12f
xwspt12 spt12 vss cparasitic c=12f
xwsnt12 snt12 vss cparasitic c=12f
xwspt13 spt13 vss cparasitic c=12f
xwsnt13 snt13 vss cparasitic c=12f
xwspt14 spt14 vss cparasitic c=12f
xwsnt14 snt14 vss cparasitic c=12f
xwspt15 spt15 vss cparasitic c=12f
xwsnt15 snt15 vss cparasitic c=12f
xwspb0 spb0 vss cparasitic c=12f
xwsnb0 snb0 vss cparasitic c=12f
xwspb1 spb1 vss cparasitic c=12f
xwsnb1 snb1 vss cparasitic c=12f
xwspb2 spb2 vss cparasitic c=12f
xwsnb2 snb2 vss cparasitic c=12f
xwspb3 spb3 vss cparasitic c=12f
xwsnb3 snb3 vss cparasitic c=12f
.ends shim_core
