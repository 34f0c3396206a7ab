* lobmix model decks: the channel's levels above the leaf cells, its pins and its load
* The leaf cells come from the run's own netlist, which each deck includes ahead of this file.

.include @ROOT@/spice/lobmix_ind.spice
.include @ROOT@/spice/lobmix_ifamp.spice
.include @ROOT@/spice/lobmix.spice

VDD vdd 0 {vdd}
VRANGE range 0 {hirange*vdd}

* RF SOURCE IMPEDANCE
RRFP rfsp rfcp 50
RRFN rfsn rfcn 50
CRFP rfcp rfp 20p
CRFN rfcn rfn 20p

* OUTPUT LOAD
RLOAD ifp ifn 10k
CLOAD ifp ifn 2p

.option method=trap reltol=2e-4 rshunt=1e12

xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix
