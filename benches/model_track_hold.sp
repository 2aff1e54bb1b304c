adc8 track-and-hold block run for the model: transfer, hold step and tracking bandwidth
.option reltol=1e-4

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
xbias vdd 0 pb nb bias
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xlad refp refn t3 t4 t5 ladder

* INPUT
* Three holds of 500 ns at 0, -0.45 and +0.45 V, each level applied 2 ns after tracking resumes.
vx x 0 dc 0 ac 1 pwl(0 0 502n 0 503n -0.45 1002n -0.45 1003n 0.45)
bsp sp 0 v={vicm}+v(x)/2
bsn sn 0 v={vicm}-v(x)/2
rsp sp inp 1k
rsn sn inn 1k

* TRACK AND HOLD PHASES
vtrk trksrc 0 pwl(0 {vdd} 430n {vdd} 430.2n 0 499.8n 0 500n {vdd} r=0)
xtb trksrc 0 0 vdd vdd trackb sky130_fd_sc_hd__inv_2
xt trackb 0 0 vdd vdd track sky130_fd_sc_hd__inv_2

* BLOCK AND ITS LOAD
* One capacitor pair (Cs + Cf) with its bottom plates on the middle tap, both comparators and the bus wiring.
xdut vdd 0 inp inn outp outn track trackb nb track_hold
xcsp outp t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
xcsn outn t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
cbp outp 0 15f
cbn outn 0 15f
vstb stbsrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 5n 62.5n)
xstb stbsrc 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
xchi vdd 0 outp outn t5 t3 strobe chi chin comparator
xclo vdd 0 outp outn t3 t5 strobe clop clo comparator

.control
set num_threads=1
save v(x) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER WHILE TRACKING
dc vx -0.5 0.5 0.02
let vod = v(outp) - v(outn)
wrdata th_dc.dat vod

* TRACKING BANDWIDTH
ac dec 20 1meg 10g
let vod_mag = mag(v(outp) - v(outn))
wrdata th_ac.dat vod_mag

* HELD VALUES
* Each read 5 ns into the hold, after the hold switch has opened and the strobe kick has passed.
tran 0.5n 1.5u
let vod = v(outp) - v(outn)
meas tran held_zero find vod at=435n
meas tran held_low find vod at=935n
meas tran held_high find vod at=1435n
rusage time
.endc
.end
