.subckt lobmix_ind xp ctp ctn xn VSS
* Ideal L, K and R are used here only, because this is the lumped model of
* the inductor outside the drawn core. L (1 + K) = 6.06 nH resonates 125 fF
* per X node at 5.8 GHz in the differential mode: the extracted core (devices
* and 46 fF of its own wiring), the 10 fF route to the inductor and the
* inductor's own shunt capacitance.

* COUPLED HALVES
L1 xp xp_loss 3.79n
R1 xp_loss ctp 22.1    ; Q = 10 at 5.8 GHz in the differential mode
L2 ctn xn_loss 3.79n
R2 xn_loss xn 22.1
K12 L1 L2 0.6

* SHUNT CAPACITANCE
XC1 xp VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1
XC2 xn VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1

* SPLIT TAP
* Cmid keeps X+ and X- apart at DC, so each bleed half feeds its own side.
XC3 ctp ctn cap_cmim w=29e-6 l=29e-6 m=1   ; Cmid, 1.26 pF, 10 times C_X
.ends
