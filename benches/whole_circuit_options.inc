* Trapezoidal integration needs about a quarter fewer Newton iterations than gear in the
* whole-circuit decks, and the calibration residuals stay within 0.25 mV of gear's; KLU halves the
* matrix factor time. Each of these decks also caps the step on its tran line (0.25 ns at the fast
* speed), so that a detector flip cannot fall inside one long step of a linear ramp, where the
* transient stopped on 'timestep too small'.
.option method=trap klu

* reltol = 1e-4, which the charge on the floating x nodes needs, also cuts the truncation-error floor
* of every small gate node tenfold (reltol times chgtol). chgtol = 5e-14 puts half of that back: the
* whole modulator at typical takes 36% fewer iterations and reads 0.39 mV DC error, 0.588 mW and
* 2.06 us against 2.11 mV, 0.588 mW and 1.99 us at 1e-14; the DC errors differ by less than the
* 128-clock record's own residue. The calibration bench resets it to 1e-14.
.option chgtol=5e-14
