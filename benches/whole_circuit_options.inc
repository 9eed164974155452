* Trapezoidal integration needs about a quarter fewer Newton iterations than gear in the
* whole-circuit decks, and the calibration residuals stay within 0.25 mV of gear's; KLU halves the
* matrix factor time. Each of these decks also caps the step at 0.25 ns on its tran line, so that a
* detector flip cannot fall inside one long step of a linear ramp, where the transient stopped on
* 'timestep too small'.
.option method=trap klu
