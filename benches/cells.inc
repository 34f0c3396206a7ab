* lobmix leaf cells
* signoff drops the copies of the cells that a configuration lists and keeps the others, so a
* configuration with one drawn cell still finds every other leaf here.
.include build/xschem/lobmix_bias.spice
.include build/xschem/lobmix_lobuf.spice
.include build/xschem/lobmix_mixer.spice
.include build/xschem/lobmix_servo.spice
.include build/xschem/lobmix_ifhalf.spice
.include build/xschem/lobmix_cmfb.spice
.include build/xschem/lobmix_rangebuf.spice
