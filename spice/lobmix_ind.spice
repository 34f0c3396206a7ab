.subckt lobmix_ind xp ctp ctn xn VSS
* Ideal L, K and R are used here only, because this is the lumped model of
* the inductor outside the drawn core. L (1 + K) = 8.72 nH resonates 86 fF
* per X node at 5.8 GHz in the differential mode (devices 57 fF, wiring
* 15 fF, own shunt 10 fF, the rest from the tap and the bleed drains).

* COUPLED HALVES
L1 xp xp_loss 5.45n
R1 xp_loss ctp 31.7    ; Q = 10 at 5.8 GHz in the differential mode
L2 ctn xn_loss 5.45n
R2 xn_loss xn 31.7
K12 L1 L2 0.6

* SHUNT CAPACITANCE
XC1 xp VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1
XC2 xn VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1

* SPLIT TAP
* Cmid keeps X+ and X- apart at DC, so each bleed half feeds its own side.
XC3 ctp ctn cap_cmim w=26e-6 l=26e-6 m=1   ; Cmid, 12 times C_X
.ends
