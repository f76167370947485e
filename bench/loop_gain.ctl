* loop gain from a voltage and a current injection at one break
* vx and ix are v(node) and i(vinj) of the run with the voltage source driven (1) and with the
* current source driven (2); the result is + at low frequency for a negative-feedback loop
define loop_gain(vx1, ix1, vx2, ix2) -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
