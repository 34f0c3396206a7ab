lobmix model: the channel's loads and IF resistors and the mixer's pole capacitors, each alone
.include @HEADER@
.include @NETLIST@
@PARAMS@

* Every resistor has 0.1 V across it, and every capacitor 1 V of AC at the IF.
@DEVICES@

.control
set wr_vecnames
set wr_singlescale
op
@PRINT@
ac lin 1 @FIF@ @FIF@
@ACPRINT@
.endc
.end
