lobmix loop stability: Middlebrook double injection at each loop's break, LO held
.param flo=5.8g hirange=1 cpin=1f
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range ifpf ifnf vrc vr bo bi to ti co ci go gi lobmix_core
VRFP rfsp 0 0
VRFN rfsn 0 0

* EXTRA LOAD
* 2 pF from each output to ground in the second pass; 1 fF stands for none in the first.
CPINP ifp 0 {cpin}
CPINN ifn 0 {cpin}

* LOOP BREAKS
* Each pair is joined by a 0 V source (load side first) and fed by a 0 A source on the driver side.
VTP ifpf ifp dc 0 ac 0
VTN ifnf ifn dc 0 ac 0
ITP 0 ifp dc 0 ac 0
ITN 0 ifn dc 0 ac 0
VTC vr vrc dc 0 ac 0
ITC 0 vrc dc 0 ac 0
VTB bi bo dc 0 ac 0
ITB 0 bo dc 0 ac 0
VTL ti to dc 0 ac 0
ITL 0 to dc 0 ac 0
VTH ci co dc 0 ac 0
ITH 0 co dc 0 ac 0
VTG gi go dc 0 ac 0
ITG 0 go dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* operating point with the LO held: LO buffer levels, output common mode
op
wrdata stab_lobuf_op.txt v(xdut.xlobuf.rtop) v(xdut.logp) v(xdut.logn) v(xdut.xp) v(xdut.xn) v(xdut.xlobuf.vk)
wrdata stab_cm_op.txt v(ifp) v(ifn) v(xdut.vref_cm)

foreach load 1f 2p
  alterparam cpin = $load
  reset

  * differential loop of the IF halves, driven in antiphase
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = -1
  ac dec 20 1k 10g
  wrdata stab_diff_{$load}_v.txt real(v(ifp)) imag(v(ifp)) real(v(ifpf)) imag(v(ifpf)) real(i(vtp)) imag(i(vtp))
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = -1
  ac dec 20 1k 10g
  wrdata stab_diff_{$load}_i.txt real(v(ifp)) imag(v(ifp)) real(v(ifpf)) imag(v(ifpf)) real(i(vtp)) imag(i(vtp))
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0

  * common-mode loop through the CMFB
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  wrdata stab_cm_{$load}_v.txt real(v(vrc)) imag(v(vrc)) real(v(vr)) imag(v(vr)) real(i(vtc)) imag(i(vtc))
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  wrdata stab_cm_{$load}_i.txt real(v(vrc)) imag(v(vrc)) real(v(vr)) imag(v(vr)) real(i(vtc)) imag(i(vtc))
  alter @itc[acmag] = 0

  * bleed servo
  alter @vtb[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_bleed_{$load}_v.txt real(v(bo)) imag(v(bo)) real(v(bi)) imag(v(bi)) real(i(vtb)) imag(i(vtb))
  alter @vtb[acmag] = 0
  alter @itb[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_bleed_{$load}_i.txt real(v(bo)) imag(v(bo)) real(v(bi)) imag(v(bi)) real(i(vtb)) imag(i(vtb))
  alter @itb[acmag] = 0

  * LO swing loop
  alter @vtl[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_lo_{$load}_v.txt real(v(to)) imag(v(to)) real(v(ti)) imag(v(ti)) real(i(vtl)) imag(i(vtl))
  alter @vtl[acmag] = 0
  alter @itl[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_lo_{$load}_i.txt real(v(to)) imag(v(to)) real(v(ti)) imag(v(ti)) real(i(vtl)) imag(i(vtl))
  alter @itl[acmag] = 0

  * LO high-level loop
  alter @vth[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_level_{$load}_v.txt real(v(co)) imag(v(co)) real(v(ci)) imag(v(ci)) real(i(vth)) imag(i(vth))
  alter @vth[acmag] = 0
  alter @ith[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_level_{$load}_i.txt real(v(co)) imag(v(co)) real(v(ci)) imag(v(ci)) real(i(vth)) imag(i(vth))
  alter @ith[acmag] = 0

  * Gm replica loop of the bias cell
  alter @vtg[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_replica_{$load}_v.txt real(v(go)) imag(v(go)) real(v(gi)) imag(v(gi)) real(i(vtg)) imag(i(vtg))
  alter @vtg[acmag] = 0
  alter @itg[acmag] = 1
  ac dec 20 1 10g
  wrdata stab_replica_{$load}_i.txt real(v(go)) imag(v(go)) real(v(gi)) imag(v(gi)) real(i(vtg)) imag(i(vtg))
  alter @itg[acmag] = 0
end
.endc
.end
