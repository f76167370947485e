* SHIM select logic for decks

.subckt shim_logic_cosim vdd vss rst_n clk code7 code6 code5 code4 code3 code2 code1 code0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3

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
.model shim_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/shim_logic.vvp"] delay=100p

* Drive the selects at full swing
aout [dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 db0 db1 db2 db3]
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
