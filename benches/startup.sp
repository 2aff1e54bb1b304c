* adc8 bias start-up: supply ramp to full scale, then time until every bias current settles

* SUPPLY RAMP
* 0 to vdd in 10 us through 10 ohm.
vramp supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
cdecouple vdd 0 100p

* BLOCK SUPPLIES
* Zero-volt sources read the current of each block.
vibias vdd vdd_bias 0
viota vdd vdd_ota 0
xbias vdd_bias 0 pb nb bias

* OTA AS A FOLLOWER
vvocm vocm 0 0.5
rfbp outn inp 10k
rfbn outp inn 10k
xota vdd_ota 0 inp inn outp outn vocm pb nb cmfb1 cmfb2 0 0 0 0 0 ota

* CMFB CLOCKS
* Non-overlapping 16 MHz phases with 0.5 ns edges, through 1 kohm.
vclk1 clk1 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 30.3n 62.5n)
vclk2 clk2 0 pulse(0 {vdd} 31.45n 0.5n 0.5n 30.3n 62.5n)
rclk1 clk1 cmfb1 1k
rclk2 clk2 cmfb2 1k
coutp outp 0 0.5p
coutn outn 0 0.5p

* TRACK-AND-HOLD SINKS
* Two follower sinks of 10 nb units each.
vifolp vdd folp 0
vifoln vdd foln 0
xsinkp folp nb 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=41.16 ps=49.39
xsinkn foln nb 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=41.16 ps=49.39

* REPLICAS
* One nb unit and one pb unit, read as the branch currents and the ota tail unit.
vinrep vdd nrep 0
xnrep nrep nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viprep prep 0 0
xprep prep pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 10n 40u 0 20n
let ramp_end = 10u
let worst = 0
foreach probe vibias viota vifolp vifoln vinrep viprep
  let current = abs(i($probe))
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05*final
  let late = vecmax(outside*time)
  if late > worst
    let worst = late
  end
  let final_ua = final*1e6
  echo "final_ua_$probe = $&final_ua"
end

* A bias that never started settles at zero, so the nb unit must carry at least 5 uA.
let settled = worst - ramp_end
if settled < 0
  let settled = 0
end
let time_us = settled*1e6
let unit = abs(i(vinrep))
if unit[length(unit) - 1] < 5u
  let time_us = 1000
end
* Where the bias comes up during the ramp
let unit_final = unit[length(unit) - 1]
let unit_up = 0.95*unit_final
meas tran bias_up when unit=unit_up rise=1
let bias_up_us = bias_up*1e6
let output_cm_mv = ((v(outp)[length(unit) - 1] + v(outn)[length(unit) - 1])/2 - 0.5)*1e3
print time_us bias_up_us output_cm_mv
rusage time
.endc

.end
