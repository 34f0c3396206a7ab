lobmix model: operating point of the channel with the LO held
.include @HEADER@
.include @NETLIST@
.param hirange=1
.include fixture.inc

* LO held at the level of the gain bench at t = 0 (LOP low)
VLOP lops 0 0.6
VLON lons 0 1.2
RLOP lops lop 50
RLON lons lon 50
VRFP rfsp 0 0
VRFN rfsn 0 0

.control
op
@PRINT@
.endc
.end
