* lobmix inner wiring while the mixer core and the LO buffer are both schematics
* The values are the sums that spice/wires_lobuf_drawn.spice (the mixer core's extracted
* wiring) and spice/wires_mixer_drawn.spice (the LO buffer's) hold, lumped to VSS; a redraw
* of either cell changes them there and here.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
cm_logp logp VSS 19.0f
cm_logn logn VSS 18.5f
cm_xp xp VSS 46.7f
cm_xn xn VSS 44.6f
cm_mp mp VSS 47.0f
cm_mn mn VSS 49.0f
cl_logp logp VSS 38.4f
cl_logn logn VSS 42.3f
.ends lobmix_inner_wires
