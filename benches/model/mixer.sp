lobmix model: mixer core with its inductor at the channel's operating point, LO held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/lobmix_ind.spice
@PARAMS@

xmix vdd 0 rfp rfn vgrf logp logn xp xn ctp ctn mp mn bleed_gate lobmix_mixer
xind xp ctp ctn xn 0 lobmix_ind
@ROUTES@

* BIAS AT THE OPERATING POINT
VDD vdd 0 {vdd}
VGRF vgrf 0 {v_vgrf}
VBLEED bleed_gate 0 {v_bleed_gate}
VLOGP logp 0 {v_logp}
VLOGN logn 0 {v_logn}
VMP mp 0 {v_mp}
VMN mn 0 {v_mn}

* RF SOURCE
VRFP rfsp 0 dc 0 ac 0.5
VRFN rfsn 0 dc 0 ac 0.5 180
RRFP rfsp rfcp 50
RRFN rfsn rfcn 50
CRFP rfcp rfp 20p
CRFN rfcn rfn 20p

* X NODE DRIVE
IXP 0 xp dc 0 ac 0
IXN 0 xn dc 0 ac 0 180

.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
set sqrnoise
op
@PRINT@

* pins to X and to the switch drains at the RF frequency
ac lin 1 @FRF@ @FRF@
let gain_re = real(v(xp, xn) / v(rfp, rfn))
let gain_im = imag(v(xp, xn) / v(rfp, rfn))
let drain_re = real((i(vmn) - i(vmp)) / v(rfp, rfn))
let drain_im = imag((i(vmn) - i(vmp)) / v(rfp, rfn))
wrdata mixer_rf.txt gain_re gain_im drain_re drain_im
destroy all

* X node impedance, differential, at the LO harmonics
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
foreach harmonic 1 3 5 7
  let frequency = $harmonic * @FLO@
  ac lin 1 $&frequency $&frequency
  let z_re = real(v(xp, xn))
  let z_im = imag(v(xp, xn))
  wrdata mixer_zx_{$harmonic}.txt z_re z_im
  destroy all
end

* RF-side noise at X with each device's share
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
set filetype=ascii
noise v(xp, xn) vrfp lin 1 @FRF@ @FRF@ 1
write mixer_noise.raw
.endc
.end
