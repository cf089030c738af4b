* lmatch: the off-macro L-match between the 50 ohm port and rfin (ideal lumped parts: the
* inductor's loss is its series R; nothing here is on the macro).
*
* The receiver's input at rfin (lnta: Cc = 1 pF in series with the inverter's gate) is about
* 74 fF with a 17 kohm parallel loss at 905 MHz (tt; 71 fF, 11 kohm at ss -40 C). The series
* L and the shunt C plus those 74 fF make one series resonance with the source; at resonance
*   V(rfin) / EMF = 1 / (w Ctot (Rs + RL)),  Rs = 50 ohm, RL = w L / 15,
* less the receiver's loss, and the incident voltage is EMF / 2. A gain of about 7 from the
* incident voltage needs w L / (Rs + RL) of about 3.6 with the loss: L = 42 nH
* (w L = 239 ohm; loaded Q about 3.6, 250 MHz wide, so the receiver's corner spread of a few
* fF moves the peak by a few MHz only).
*   RL   = 2 pi 900 MHz x 42 nH / 15 = 15.83 ohm (Q = 15 at 900 MHz)
*   Ctot = 1 / (w^2 L) = 0.736 pF at 905 MHz, less the receiver's 74 fF: C = 0.61 pF
*          (C was picked for the peak of |V(rfin)| at 905 MHz with the loss included).
* Gain from the port's incident voltage to rfin: +17.1 dB (7.1) at tt, +16.8 dB at ss.
.subckt lmatch port rfin
Lm port nl 42n
Rm nl rfin 15.83
Cm rfin 0 0.61p
.ends lmatch
