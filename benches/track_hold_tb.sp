Track-and-hold gain, pedestal, acquisition and droop
.option num_threads=1

* The gain is read to 0.1 mV of a 0.9 V swing, so tighten the tolerance.
.option reltol=1e-5

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
vth vdda 0 {vdd}
xbias vdd 0 pb nb bias
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xlad refp refn t3 t4 t5 ladder

* INPUT
* Six conversions of 500 ns at these differential levels: 0, -0.45, +0.45, -0.25, +0.25, 0 V.
* Each level is applied 2 ns after tracking resumes.
vx x 0 pwl(0 0 502n 0 503n -0.45 1002n -0.45 1003n 0.45 1502n 0.45 1503n -0.25
+ 2002n -0.25 2003n 0.25 2502n 0.25 2503n 0)
bsp sp 0 v={vicm}+v(x)/2
bsn sn 0 v={vicm}-v(x)/2
rsp sp inp 1k
rsn sn inn 1k

* TRACK AND HOLD PHASES
* Track for 430 ns, hold for 70 ns; the hold starts at 430 ns of each conversion.
vtrk trksrc 0 pwl(0 {vdd} 430n {vdd} 430.2n 0 499.8n 0 500n {vdd} r=0)
xtb trksrc 0 0 vdd vdd trackb sky130_fd_sc_hd__inv_2
xt trackb 0 0 vdd vdd track sky130_fd_sc_hd__inv_4

* DEVICE UNDER TEST AND ITS LOAD
* Each output carries one capacitor pair (Cs + Cf) with its bottom plates on vcmi, both comparators and the bus wiring.
xdut vdda 0 inp inn outp outn track trackb nb track_hold
xcsp outp t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
xcsn outn t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
cbp outp 0 15f
cbn outn 0 15f
vstb stbsrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 5n 62.5n)
xstb stbsrc 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
xchi vdd 0 outp outn t5 t3 strobe chi chin comparator
xclo vdd 0 outp outn t3 t5 strobe clop clo comparator
xf1 strobe chi vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xf2 strobe clo vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1

.control
save v(vdd) v(x) v(outp) v(outn) v(track) i(vth)

* STATIC TRANSFER WHILE TRACKING
* Swept past full scale to +-0.52 V. INL is read against the line through the end points, in
* LSB of the 1 V range.
dc vx -0.52 0.52 0.01
let vod = v(outp) - v(outn)
let last = length(vod) - 1
let gain_dc = (vod[last] - vod[0])/1.04
let cm_v = (v(outp)[52] + v(outn)[52])/2
let line = vod[0] + gain_dc*(v(x) + 0.52)
let inl_lsb = vecmax(abs(vod - line))/(gain_dc*1/256)
let low_out_v = vecmin(v(outp))
let low_outn_v = vecmin(v(outn))
if low_outn_v < low_out_v
  let low_out_v = low_outn_v
end
print gain_dc cm_v inl_lsb low_out_v

* TRANSIENT
tran 0.2n 3u
let vod = v(outp) - v(outn)
meas tran idd avg i(vth) from=100n to=3u
let power_uw = -idd*v(vdd)[1]*1e6
print power_uw

* TRACKED AND HELD VALUES
* Tracked 1 ns before the hold, held at 5 ns and at 68 ns into it.
meas tran tm45 find vod at=929n
meas tran hm45 find vod at=935n
meas tran em45 find vod at=998n
meas tran tp45 find vod at=1429n
meas tran hp45 find vod at=1435n
meas tran ep45 find vod at=1498n
meas tran tm25 find vod at=1929n
meas tran hm25 find vod at=1935n
meas tran em25 find vod at=1998n
meas tran tp25 find vod at=2429n
meas tran hp25 find vod at=2435n
meas tran ep25 find vod at=2498n
meas tran tz find vod at=2929n
meas tran hz find vod at=2935n
meas tran ez find vod at=2998n
let gain = (hp45 - hm45)/0.9
let gain_tracked = (tp45 - tm45)/0.9
print gain gain_tracked

* PEDESTAL
let pedestal_m45_mv = 1e3*(hm45 - tm45)
let pedestal_m25_mv = 1e3*(hm25 - tm25)
let pedestal_0_mv = 1e3*(hz - tz)
let pedestal_p25_mv = 1e3*(hp25 - tp25)
let pedestal_p45_mv = 1e3*(hp45 - tp45)
let peds = vector(5)
let peds[0] = pedestal_m45_mv
let peds[1] = pedestal_m25_mv
let peds[2] = pedestal_0_mv
let peds[3] = pedestal_p25_mv
let peds[4] = pedestal_p45_mv
let pedestal_spread_mv = vecmax(peds) - vecmin(peds)
print pedestal_m45_mv pedestal_m25_mv pedestal_0_mv pedestal_p25_mv pedestal_p45_mv pedestal_spread_mv

* DROOP OVER THE HOLD
let drops = vector(5)
let drops[0] = abs(em45 - hm45)
let drops[1] = abs(em25 - hm25)
let drops[2] = abs(ez - hz)
let drops[3] = abs(ep25 - hp25)
let drops[4] = abs(ep45 - hp45)
let droop_mv = 1e3*vecmax(drops)
print droop_mv

* ACQUISITION
* Time from a 0.9 V input step, 2 ns into tracking, until the output stays within 1 mV of its tracked value.
* The window ends before the next strobe, whose kick is reported on its own.
let err = abs(vod - tp45)
meas tran tsettle when err=1m cross=last from=1002.5n to=1062n
let acquisition_ns = (tsettle - 1002.5n)*1e9
print acquisition_ns

* COMPARATOR KICK ON THE OUTPUT
meas tran kick max err from=1375n to=1390n
let kick_mv = 1e3*kick
print kick_mv
rusage time
.endc
.end
