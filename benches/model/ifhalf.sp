lobmix model: one IF amplifier half at the channel's operating point, driven at its input
.include @HEADER@
.include @NETLIST@
@PARAMS@

xhalf vdd 0 m vr o o rng_b vbn lobmix_ifhalf

* BIAS AT THE OPERATING POINT
VDD vdd 0 {vdd}
VM m 0 dc {v_mp} ac 1
VR vr 0 {v_vr}
VRNGB rng_b 0 {v_rng_b}
VBN vbn 0 {v_vbn}

* HALF OF THE OUTPUT LOAD AND ITS ROUTE
RLOAD o vocm 5k
CLOAD o vocm 4p
VOCM vocm 0 {v_ifp}
@ROUTES@

.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
op
@PRINT@
ac dec 10 1k 1g
let open_re = real(-v(o) / v(xhalf.@INN@))
let open_im = imag(-v(o) / v(xhalf.@INN@))
wrdata ifhalf_open.txt open_re open_im
.endc
.end
