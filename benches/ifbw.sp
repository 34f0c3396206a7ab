lobmix IF bandwidth: pins to output with the switches held at one LO phase
.param flo=5.8g hirange=1
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

VRFP rfsp 0 dc 0 ac 0.5
VRFN rfsn 0 dc 0 ac 0.5 180

.control
set wr_vecnames
set wr_singlescale
ac dec 40 10k 1g
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata ifbw_ac.txt gain_re gain_im
.endc
.end
