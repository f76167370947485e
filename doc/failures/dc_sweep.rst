DC sweep through the drivers
============================

The linearity bench was first one .dc sweep of a code source over 0 to 255, decoded into the 19
select levels. In a whole-DAC deck ngspice fell back to gmin stepping at about every second
code change, so one run took 3.6 minutes at tt and more than 18 minutes at ss_cold, where it was
stopped. The 40-sample Monte Carlo row could not run within the time of CI.

Cause: the selects drive CMOS drivers whose DC gain is in the hundreds. When a select crosses a
driver threshold in one step, Newton iterations from the previous point overshoot inside the
driver (the kit's PSP models have no voltage limiting), and the amplifier loop carries the
overshoot to vg and vout. With vg and vout held by sources the same sweep converged at every
point in 4 seconds. It also converged with the loop closed when the selects crossed the
thresholds in steps of 5 mV or less (100 points a code), which took 2 minutes at tt but still
fell back to gmin stepping dozens of times at ss_cold and ff_hot.

These figures come from runs of the earlier .dc deck and of scratch variants of it, none of
which is kept in the project.

Fix: the bench now applies the codes as a staircase in a transient, each code held for 1 us, and
takes the output at the end of each microsecond. At tt its DNL and INL agree with the
converged .dc sweep within 3e-4 LSB, and a run takes about 85 s at every corner.
