* SHIM select logic for decks

.subckt shim_logic_cosim vdd vss rst_n clk code7 code6 code5 code4 code3 code2 code1 code0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 skew=0

* Sample the inputs at half supply
ain [rst_n clk code7 code6 code5 code4 code3 code2 code1 code0]
+ [drst_n dclk dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] shim_logic_in
.model shim_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Run the register in Icarus
* With Icarus the first node of each list is the most significant bit of the
* wrapper's vector, so the lists run from rst_n and from therm[14] (t15).
* Keep sim_args on the .model line with $ROOT. signoff replaces $ROOT in
* included files too and links the .vvp into the run folder, because ngspice
* lowers the case of a sim_args path.
acore [drst_n dclk dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0] shim_logic_core
.model shim_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/shim_logic.vvp"] delay=99p

* Skew the binary selects against the thermometer selects
* A positive skew makes the binary group late. Each buffer adds 1 ps, which the register's
* delay gives back, so with no skew every select leaves the register 100 ps after the clock.
adt1 dt1 et1 shim_logic_thermometer
adt2 dt2 et2 shim_logic_thermometer
adt3 dt3 et3 shim_logic_thermometer
adt4 dt4 et4 shim_logic_thermometer
adt5 dt5 et5 shim_logic_thermometer
adt6 dt6 et6 shim_logic_thermometer
adt7 dt7 et7 shim_logic_thermometer
adt8 dt8 et8 shim_logic_thermometer
adt9 dt9 et9 shim_logic_thermometer
adt10 dt10 et10 shim_logic_thermometer
adt11 dt11 et11 shim_logic_thermometer
adt12 dt12 et12 shim_logic_thermometer
adt13 dt13 et13 shim_logic_thermometer
adt14 dt14 et14 shim_logic_thermometer
adt15 dt15 et15 shim_logic_thermometer
adb0 db0 eb0 shim_logic_binary
adb1 db1 eb1 shim_logic_binary
adb2 db2 eb2 shim_logic_binary
adb3 db3 eb3 shim_logic_binary
.model shim_logic_thermometer d_buffer rise_delay={1p+max(-skew,0)} fall_delay={1p+max(-skew,0)}
.model shim_logic_binary d_buffer rise_delay={1p+max(skew,0)} fall_delay={1p+max(skew,0)}

* Drive the selects at full swing
aout [et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 eb0 eb1 eb2 eb3]
+ [ot1 ot2 ot3 ot4 ot5 ot6 ot7 ot8 ot9 ot10 ot11 ot12 ot13 ot14 ot15 ob0 ob1 ob2 ob3] shim_logic_out
.model shim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Add the output resistance of a small standard cell
rt1 ot1 t1 2k
rt2 ot2 t2 2k
rt3 ot3 t3 2k
rt4 ot4 t4 2k
rt5 ot5 t5 2k
rt6 ot6 t6 2k
rt7 ot7 t7 2k
rt8 ot8 t8 2k
rt9 ot9 t9 2k
rt10 ot10 t10 2k
rt11 ot11 t11 2k
rt12 ot12 t12 2k
rt13 ot13 t13 2k
rt14 ot14 t14 2k
rt15 ot15 t15 2k
rb0 ob0 b0 2k
rb1 ob1 b1 2k
rb2 ob2 b2 2k
rb3 ob3 b3 2k

.ends
