* lmatch: off-macro L-match, 50 ohm port to rfin

.subckt lmatch port rfin
Lm port nl 42n              ; w L = 239 ohm: about 7x from the incident voltage to rfin
Rm nl rfin 15.83            ; the inductor's loss, Q = 15 at 900 MHz
Cm rfin 0 0.61p             ; peaks V(rfin) at 905 MHz with lnta's 74 fF and its loss
.ends lmatch
