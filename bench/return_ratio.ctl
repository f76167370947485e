* loop gain around two nodes from their impedances
* zij is v(node i) per unit AC current into node j, with the rest of the circuit closed; the
* result is + at low frequency for a negative-feedback loop that passes through both nodes
define return_ratio(z11, z12, z21, z22) -z12*z21/(z11*z22)
