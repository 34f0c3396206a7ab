* lobmix bench fixture: the channel's surroundings with RANGE driven from {hirange}

.include benches/channel.inc

* RANGE PIN
VRANGE range 0 {hirange*vdd}
