* lobmix inner wiring while the mixer core is extracted and the LO buffer is a schematic
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
.ends lobmix_inner_wires
