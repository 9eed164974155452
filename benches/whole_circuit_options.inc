* Trapezoidal integration and KLU, with the step capped at 0.1 ns on the fast-speed decks' tran
* lines. At 0.25 ns the whole modulator and the second integrator's calibration bench stopped on
* 'timestep too small', with gear too, as a detector's second stage began to flip at the end of a
* step at the ceiling. At 0.1 ns those runs went through, and trapezoidal integration took about a
* sixth fewer Newton iterations than gear.
.option method=trap klu

* reltol = 1e-4, which the charge on the floating x nodes needs, also cuts the truncation-error floor
* of every small gate node tenfold (reltol times chgtol). chgtol = 5e-14 puts half of that back: the
* whole modulator at typical takes 36% fewer iterations and reads 0.39 mV DC error, 0.588 mW and
* 2.06 us against 2.11 mV, 0.588 mW and 1.99 us at 1e-14; the DC errors differ by less than the
* 128-clock record's own residue. The calibration bench resets it to 1e-14.
.option chgtol=5e-14
