lobmix range step: lobmix_seq drives RANGE, LO held, 2 MHz tone at the RF pins
.param flo=5.8g ampl=5m ftone=2meg
.include benches/channel.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* HELD LO: LOP low and LON high, as at t = 0 of the running LO
VLOP lops 0 0.6
VLON lons 0 1.2
RLOP lops lop 50
RLON lons lon 50

* 2 MHz TONE, 5 mV peak differential at the pins
VRFP rfsp 0 dc 0 sin(0 {ampl/2} {ftone})
VRFN rfsn 0 dc 0 sin(0 {-ampl/2} {ftone})

* SEQUENCER IN THE LOOP
* Icarus runs rtl/lobmix_seq.sv through d_cosim, compiled by make into build/seq.
* The request is asserted from power-up, so range follows it during the 640-cycle hold.
* It is then dropped and raised again during chirps, and each change is applied at the
* next rising chirp_gap (14.005 and 18.005 us), a few ns after a clock edge.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rangestep.vvp"] delay=5n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model clock50 d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
aclock 0 clk clock50
VRST rst_na 0 pwl(0 0 100.5n 0 100.6n {vdd})
VREQ range_reqa 0 pwl(0 {vdd} 13.5053u {vdd} 13.5054u 0 16.5053u 0 16.5054u {vdd})
VGAP chirp_gapa 0 pwl(0 0 14.005u 0 14.0051u {vdd} 15.605u {vdd} 15.6051u 0
+ 18.005u 0 18.0051u {vdd} 19.605u {vdd} 19.6051u 0)
abridge [rst_na range_reqa chirp_gapa] [rst_n range_req chirp_gap] to_logic
aseq [clk rst_n range_req chirp_gap] [range_bit ready_bit] sequencer
apins [range_bit ready_bit] [range_drive readya] to_pin

* a standard cell's output resistance between the sequencer and the RANGE pin
RRANGE range_drive range 500
RREADY readya 0 1meg

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn range readya xdut.xcore.vgrf
tran 2n 21.6u 0 4n
wrdata rangestep_tran.txt v(rfp) v(rfn) v(ifp) v(ifn) v(range) v(readya) v(xdut.xcore.vgrf)
.endc
.end
