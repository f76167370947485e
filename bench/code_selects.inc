* SHIM selects from a code level
* The deck sets the code on node code and the select high level on node select_rail.
* Each select reaches its driver through a standard cell's output resistance.

* thermometer selects
bt1 t1d 0 v = v(select_rail)*(v(code) > 15.5 ? 1 : 0)
bt2 t2d 0 v = v(select_rail)*(v(code) > 31.5 ? 1 : 0)
bt3 t3d 0 v = v(select_rail)*(v(code) > 47.5 ? 1 : 0)
bt4 t4d 0 v = v(select_rail)*(v(code) > 63.5 ? 1 : 0)
bt5 t5d 0 v = v(select_rail)*(v(code) > 79.5 ? 1 : 0)
bt6 t6d 0 v = v(select_rail)*(v(code) > 95.5 ? 1 : 0)
bt7 t7d 0 v = v(select_rail)*(v(code) > 111.5 ? 1 : 0)
bt8 t8d 0 v = v(select_rail)*(v(code) > 127.5 ? 1 : 0)
bt9 t9d 0 v = v(select_rail)*(v(code) > 143.5 ? 1 : 0)
bt10 t10d 0 v = v(select_rail)*(v(code) > 159.5 ? 1 : 0)
bt11 t11d 0 v = v(select_rail)*(v(code) > 175.5 ? 1 : 0)
bt12 t12d 0 v = v(select_rail)*(v(code) > 191.5 ? 1 : 0)
bt13 t13d 0 v = v(select_rail)*(v(code) > 207.5 ? 1 : 0)
bt14 t14d 0 v = v(select_rail)*(v(code) > 223.5 ? 1 : 0)
bt15 t15d 0 v = v(select_rail)*(v(code) > 239.5 ? 1 : 0)

* binary selects
bb0 b0d 0 v = v(select_rail)*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2) > 0.5 ? 1 : 0)
bb1 b1d 0 v = v(select_rail)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4) > 0.5 ? 1 : 0)
bb2 b2d 0 v = v(select_rail)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8) > 0.5 ? 1 : 0)
bb3 b3d 0 v = v(select_rail)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16) > 0.5 ? 1 : 0)

* select outputs
rt1 t1d t1 2k
rt2 t2d t2 2k
rt3 t3d t3 2k
rt4 t4d t4 2k
rt5 t5d t5 2k
rt6 t6d t6 2k
rt7 t7d t7 2k
rt8 t8d t8 2k
rt9 t9d t9 2k
rt10 t10d t10 2k
rt11 t11d t11 2k
rt12 t12d t12 2k
rt13 t13d t13 2k
rt14 t14d t14 2k
rt15 t15d t15 2k
rb0 b0d b0 2k
rb1 b1d b1 2k
rb2 b2d b2 2k
rb3 b3d b3 2k
