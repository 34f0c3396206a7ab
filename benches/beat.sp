lobmix FMCW beat: chirped LO, echo delayed 8 ns, 2 MHz beat, high range
.param hirange=1 echo=2m delay=8n fstart=5.725g sweep=150meg chirp=600n
.param rate={sweep/chirp}
.include benches/fixture.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* CHIRPED LO
* A sine squeezed by tanh gives a CML square wave with edges of about 20 ps at 5.8 GHz.
BLOP lops 0 V = 0.9 + 0.3*tanh(2.4*cos(2*pi*(fstart*time + 0.5*rate*time*time)))/tanh(2.4)
BLON lons 0 V = 0.9 - 0.3*tanh(2.4*cos(2*pi*(fstart*time + 0.5*rate*time*time)))/tanh(2.4)
RLOP lops lop 50
RLON lons lon 50

* DELAYED ECHO
* It arrives after the delay and starts at zero, so the coupling capacitors hold no charge at t = 0.
BRFP rfsp 0 V = time > delay ? 0.5*echo*sin(2*pi*(fstart*(time-delay) + 0.5*rate*(time-delay)*(time-delay))) : 0
BRFN rfsn 0 V = time > delay ? -0.5*echo*sin(2*pi*(fstart*(time-delay) + 0.5*rate*(time-delay)*(time-delay))) : 0

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn xdut.xcore.vgrf
tran 10p 600n 0 10p
wrdata beat_tran.txt v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xcore.vgrf)
.endc
.end
