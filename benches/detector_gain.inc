* DETECTOR GAIN
* A copy of the detector at vcmx gives the gain from x to the sign latch's inputs, by which the
* bench refers the integrator's latch inputs back to x. Its input steps from +1 to -1 mV at tgain.
* Mismatch moves the copy's gain by a few percent and has no say in the integrator's balance point.
vgain_p gain_inp vcmx pwl(0 0.5m {tgain} 0.5m {tgain+1n} -0.5m)
vgain_n gain_inn vcmx pwl(0 -0.5m {tgain} -0.5m {tgain+1n} 0.5m)
xgain vdd vss gain_inp gain_inn vbn_det gain_outp gain_outn gain_trip crossing_detector
