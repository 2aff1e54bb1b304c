Comparator decision time, trip point and kickback
.option num_threads=1

* A 1 mV decision is lost at the default reltol, so tighten it.
.option reltol=1e-4

* SUPPLY, REFERENCE AND STROBE
vdd vdd 0 {vdd}
vcmp vddc 0 {vdd}
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xlad1 refp refn t3a t4a t5a ladder
xlad2 refp refn t3b t4b t5b ladder
xlad3 refp refn t3c t4c t5c ladder
vclk clkin 0 pulse(0 {vdd} 2n 0.2n 0.2n 5n 62.5n)
xbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* DECISION TIME
* One mV past either threshold, stepped between strobes so that every decision flips a latch.
* The input moves 4.5 ns after each strobe, while the strobe is still high, as the sample bus does.
.param od=1m th={vref/4}
vdp dp 0 pwl(0 {0.5+(th-od)/2} 6.5n {0.5+(th-od)/2} 7.5n {0.5+(th+od)/2} 69n {0.5+(th+od)/2}
+ 70n {0.5+(th-od)/2} 131.5n {0.5+(th-od)/2} 132.5n {0.5-(th+od)/2} 194n {0.5-(th+od)/2}
+ 195n {0.5-(th-od)/2} 256.5n {0.5-(th-od)/2} 257.5n {0.5-(th+od)/2})
vdn dn 0 pwl(0 {0.5-(th-od)/2} 6.5n {0.5-(th-od)/2} 7.5n {0.5-(th+od)/2} 69n {0.5-(th+od)/2}
+ 70n {0.5-(th-od)/2} 131.5n {0.5-(th-od)/2} 132.5n {0.5+(th+od)/2} 194n {0.5+(th+od)/2}
+ 195n {0.5+(th-od)/2} 256.5n {0.5+(th-od)/2} 257.5n {0.5+(th+od)/2})
rdp dp inpa 10
rdn dn inna 10
xhi vddc 0 inpa inna t5a t3a clk hip hin comparator
xlo vddc 0 inpa inna t3a t5a clk lop lon comparator
xf1 clk hip vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xf2 clk hin vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xf3 clk lop vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xf4 clk lon vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1

* TRIP POINT AND KICKBACK
* The input ramps by 0.5 mV a strobe across the upper threshold, from a stiff source and through 1 kohm.
* Both comparators share the taps and the inputs, as on the sample bus.
vramp ramp 0 pwl(0 -5m 1.25u 5m)
brp rp 0 v={0.5+th/2}+v(ramp)/2
brn rn 0 v={0.5-th/2}-v(ramp)/2
rsp rp inpb 10
rsn rn innb 10
rkp rp inpc 1k
rkn rn innc 1k
xstiff vdd 0 inpb innb t5b t3b clk sp sn comparator
xstifflo vdd 0 inpb innb t3b t5b clk slp sln comparator
xkick vdd 0 inpc innc t5c t3c clk kp kn comparator
xkicklo vdd 0 inpc innc t3c t5c clk klp kln comparator
xf5 clk sp vdd 0 0 vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xf6 clk sn vdd 0 0 vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xf7 clk kp vdd 0 0 vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xf8 clk kn vdd 0 0 vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xf9 clk slp vdd 0 0 vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
xf10 clk sln vdd 0 0 vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xf11 clk klp vdd 0 0 vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
xf12 clk kln vdd 0 0 vdd vdd q12 sky130_fd_sc_hd__dfrtp_1

.control
save v(vdd) v(clk) v(hip) v(hin) v(lop) v(lon) v(sp) v(kp) v(ramp) v(inpc) v(innc) i(vcmp)
tran 0.1n 1.25u
let vh = v(vdd)[1]/2

* DECISION TIMES
meas tran c1 when v(clk)=$&vh rise=2
meas tran c2 when v(clk)=$&vh rise=3
meas tran c3 when v(clk)=$&vh rise=4
meas tran c4 when v(clk)=$&vh rise=5
meas tran h1 when v(hip)=$&vh rise=1 from=63n
meas tran h2 when v(hin)=$&vh rise=1 from=125n
meas tran l3 when v(lon)=$&vh rise=1 from=188n
meas tran l4 when v(lop)=$&vh rise=1 from=250n
let hi_up_ns = (h1-c1)*1e9
let hi_down_ns = (h2-c2)*1e9
let lo_down_ns = (l3-c3)*1e9
let lo_up_ns = (l4-c4)*1e9
let decision_ns = hi_up_ns
if hi_down_ns > decision_ns
  let decision_ns = hi_down_ns
end
if lo_down_ns > decision_ns
  let decision_ns = lo_down_ns
end
if lo_up_ns > decision_ns
  let decision_ns = lo_up_ns
end
print hi_up_ns hi_down_ns lo_up_ns lo_down_ns decision_ns

* SUPPLY
meas tran icmp avg i(vcmp) from=2n to=314.5n
let power_uw = -icmp*v(vdd)[1]*1e6/2
print power_uw

* TRIP POINTS
meas tran ts when v(sp)=$&vh rise=1 from=63n
meas tran tk when v(kp)=$&vh rise=1 from=63n
meas tran rs find v(ramp) at=ts
meas tran rk find v(ramp) at=tk
let trip_mv = rs*1e3
let trip_1k_mv = rk*1e3
let kick_shift_mv = trip_1k_mv - trip_mv
print trip_mv trip_1k_mv kick_shift_mv

* KICKBACK
* Peak input disturbance after the tenth strobe, taken against the level just before it.
let kdiff = v(inpc) - v(innc)
let kcm = (v(inpc) + v(innc))/2
meas tran d0 find kdiff at=0.5645u
meas tran dmax max kdiff from=0.5645u to=0.5705u
meas tran dmin min kdiff from=0.5645u to=0.5705u
meas tran m0 find kcm at=0.5645u
meas tran mmax max kcm from=0.5645u to=0.5705u
let kick_diff_mv = 1e3*(dmax-d0)
if (d0-dmin) > (dmax-d0)
  let kick_diff_mv = 1e3*(dmin-d0)
end
let kick_cm_mv = 1e3*(mmax-m0)
print kick_diff_mv kick_cm_mv
rusage time
.endc
.end
