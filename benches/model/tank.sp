lobmix model: the inductor with the routes at its ends, driven differentially at its X ends
.include @HEADER@
.include @ROOT@/spice/lobmix_ind.spice
@PARAMS@

xind xp ctp ctn xn 0 lobmix_ind
@ROUTES@
IXP 0 xp dc 0 ac 0.5
IXN 0 xn dc 0 ac 0.5 180
RDCP xp 0 1e9
RDCN xn 0 1e9

.control
set wr_vecnames
set wr_singlescale
foreach harmonic 1 3 5 7
  let frequency = $harmonic * @FLO@
  ac lin 1 $&frequency $&frequency
  let z_re = real(v(xp, xn))
  let z_im = imag(v(xp, xn))
  wrdata tank_zx_{$harmonic}.txt z_re z_im
  destroy all
end
.endc
.end
