Ladder taps, reference current and kick recovery
.option num_threads=1
.option reltol=1e-5

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xdut refp refn t3 t4 t5 ladder

* COMPARATOR LOAD
* Both comparators strobe at 16 MHz on a bus held 1 mV above the upper threshold through 1 kohm.
vbp bp 0 {0.5+vref/8+0.5m}
vbn bn 0 {0.5-vref/8-0.5m}
rbp bp busp 1k
rbn bn busn 1k
vstb stbsrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 5n 62.5n)
xstb stbsrc 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
xchi vdd 0 busp busn t5 t3 strobe chi chin comparator
xclo vdd 0 busp busn t3 t5 strobe clop clo comparator
xf1 strobe chi vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xf2 strobe clo vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1

* SAMPLING PAIR ON VCMI
* Both sides of a pair (1 pF in all) start sampling a bus 50 mV above vcmi at 255.5 ns, as in the first pass.
vpair pairsrc 0 pwl(0 0.5 255.5n 0.5 256n 0.55)
rpair pairsrc pairtop 100
xpair pairtop t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1

.control
save v(t3) v(t4) v(t5) i(vrp) v(strobe)

* STATIC
op
let t3_v = v(t3)
let t4_v = v(t4)
let t5_v = v(t5)
let window_mv = 1e3*(v(t5) - v(t3))
let refp_ua = -1e6*i(vrp)
print t3_v t4_v t5_v window_mv refp_ua

* TRANSIENT
tran 0.1n 320n
let win = v(t5) - v(t3)

* STROBE KICK ON THE THRESHOLD WINDOW
* Peak change after the strobe at 126 ns, and what is left 1 ns before the next one.
meas tran w0 find win at=126n
meas tran wmax max win from=126n to=140n
meas tran wmin min win from=126n to=140n
meas tran wend find win at=188n
let tap_kick_mv = 1e3*(wmax - w0)
if (w0 - wmin) > (wmax - w0)
  let tap_kick_mv = 1e3*(wmin - w0)
end
let tap_left_mv = 1e3*(wend - w0)
print tap_kick_mv tap_left_mv

* PAIR CHARGE ON VCMI
* Peak step on t4 and what is left at the next sampling instant, 57 ns later.
meas tran c0 find v(t4) at=255n
meas tran cmax max v(t4) from=255n to=270n
meas tran cend find v(t4) at=312.5n
let vcmi_step_mv = 1e3*(cmax - c0)
let vcmi_left_mv = 1e3*(cend - c0)
print vcmi_step_mv vcmi_left_mv
rusage time
.endc
.end
