* lobmix bench fixture without the RANGE pin: levels above the leaf cells, source impedances and the load

.include benches/cells.inc
.include spice/lobmix_ind.spice
.include spice/lobmix_ifamp.spice
.include spice/lobmix.spice

* RF SOURCE IMPEDANCE
* 20 pF gives 1.4 Ohm at 5.8 GHz and 0.2 us with the 10 kOhm gate bias.
RRFP rfsp rfcp 50
RRFN rfsn rfcn 50
CRFP rfcp rfp 20p
CRFN rfcn rfn 20p

* OUTPUT LOAD
RLOAD ifp ifn 10k
CLOAD ifp ifn 2p

* 1 TOhm from every node to ground lets the operating point of the extracted cells converge
* by source stepping at ss_cold, where it otherwise fails and falls back to a transient one.
.option method=trap reltol=2e-4 rshunt=1e12
