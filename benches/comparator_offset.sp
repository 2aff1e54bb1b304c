Comparator offset at both thresholds, from slow ramps
.option num_threads=1
.option reltol=1e-4

* SUPPLY, REFERENCE AND STROBE
vdd vdd 0 {vdd}
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xlad refp refn t3 t4 t5 ladder
vclk clkin 0 pulse(0 {vdd} 2n 0.2n 0.2n 5n 62.5n)
xbuf clkin 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* RAMPS
* Each input crosses its threshold by +-40 mV in 1 mV steps a strobe, from a stiff source, so the
* trip point is the offset alone and kickback is left to comparator_tb.
.param th={vref/4} span=40m tramp=5u
vup up 0 pwl(0 {-span} {tramp} {span})
bhp hp 0 v=0.5+(th+v(up))/2
bhn hn 0 v=0.5-(th+v(up))/2
blp lp 0 v=0.5+(-th-v(up))/2
bln ln 0 v=0.5-(-th-v(up))/2
rhp hp inhp 10
rhn hn inhn 10
rlp lp inlp 10
rln ln inln 10
xhi vdd 0 inhp inhn t5 t3 strobe hi_p hi_n comparator
xlo vdd 0 inlp inln t3 t5 strobe lo_p lo_n comparator

.control
save v(vdd) v(inhp) v(inhn) v(inlp) v(inln) v(hi_p) v(lo_n) v(t5) v(t3)
tran 0.5n 5u
let half = v(vdd)[1]/2
let in_hi = v(inhp) - v(inhn)
let in_lo = v(inlp) - v(inln)
let tap = v(t5) - v(t3)
meas tran t_hi when v(hi_p)=$&half rise=1 from=30n
meas tran t_lo when v(lo_n)=$&half rise=1 from=30n
meas tran trip_hi find in_hi at=t_hi
meas tran trip_lo find in_lo at=t_lo
meas tran tap_hi find tap at=t_hi
meas tran tap_lo find tap at=t_lo

* Offsets against the on-chip taps, positive when the trip lies beyond the threshold.
let offset_hi_mv = (trip_hi - tap_hi)*1e3
let offset_lo_mv = (-trip_lo - tap_lo)*1e3
print offset_hi_mv offset_lo_mv
rusage time
.endc
.end
