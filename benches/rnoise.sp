lobmix resistor noise: one rppd of the gate-bias size against 4kTR

* A 1 uA test current gives the resistance from the operating point and drives the .noise.
XRTEST rtest 0 0 rppd w=0.5e-6 l=19.2e-6 m=1 b=0
ITEST 0 rtest dc 1u ac 1

.control
set wr_vecnames
set wr_singlescale
set sqrnoise
op
let rtest_ohm = v(rtest) / 1u
wrdata rnoise_op.txt rtest_ohm
destroy all
noise v(rtest) itest lin 1 2meg 2meg
wrdata rnoise_noise.txt onoise_spectrum
.endc
.end
