Bias levels that moved with the sheet resistance
================================================

Runs of the first cut at points that the locked corners did not visit showed three faults with
one cause. At ss, 1.08 V, -40 C with rppd at its low end the span was 229.7 mV against the
specification's 250 mV. At ss, 1.08 V, 105 C with rppd high the amplifier's first-stage cascodes
sat 51 and 63 mV inside triode and the loop gain fell to 62 dB. On fast devices at 1.08 V, 105 C
with rppd high the array cascode was 0.79 mV from triode while the summed stack window still read
72.7 mV.

Cause: the span is set by Rf alone, and rppd moves about 10% each way independently of the MOS
corner. The amplifier's cascode gate and the array's vbc were fixed currents in rppd, so they
rose and fell with the sheet resistance while the devices under them did not. vref came from a
diode, whose level spreads by about 64 mV between slow and fast devices at 105 C. The window
summed three margins, so one device could sit in triode while the others made up the sum.

Fix:

- Rf is 1.14 kohm, sized for the low end of rppd.
- A ptat current, made by 40 units at the unit gate over rppd, runs into rppd to set vref, the
  unit drain level and the switch source level. The ptat share of each level is a current
  that goes as 1/R into an R, so the sheet resistance cancels in it, and the levels rise with
  temperature as the weak-inversion Vdsat of the stack does. vref also takes a fixed 5 uA,
  whose share does not cancel, so vref still lies 42 mV lower with rppd low than with rppd
  high at ss_cold (509 and 551 mV).
- vbc is a cascode replica at the unit density standing on the unit drain level, and vdrv an
  on-switch replica standing on the switch source level.
- The amplifier's cascode gate is a cascode replica on a drop of about 4 kT/q across a device
  that shares its gate and runs in triode by design.
- At 1.08 V and 105 C a clamp compares vref, lifted by a ptat drop, with a level a fixed
  current below vdd, and lowers all three levels together when the output stage would run out
  of room. It is idle at 1.2 V and above and at -40 C.
- The margin rows judge every MOS of the bias and amplifier cells and each cell device on its
  own, and a device meant for triode is named in its cell with the reason.

The figures that the fix reached are in the README's results, from the run named there.
