* lobmix inner wiring while both drawn cells are extracted: all of it is in their extraction
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
.ends lobmix_inner_wires
