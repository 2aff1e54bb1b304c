* adc8 ota block bench: open-loop gain, GBW, power, input range and trim step

* The outputs are fed back to the inputs through large inductors, so the DC point is that of a
* unity-gain follower, and the AC drive reaches the inputs through large capacitors.

* A configuration that lists the bias cell supplies its own copy, and this one is dropped.
.include $ROOT/build/netlist/bias.spice

* SUPPLIES
vbias vdd_bias 0 {vdd}
vota vdd_ota 0 {vdd}
vvocm vocm 0 0.5
vcmfb1 cmfb1 0 {vdd}
vcmfb2 cmfb2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

xbias vdd_bias 0 pb nb bias
xota vdd_ota 0 inp inn outp outn vocm pb nb cmfb1 cmfb2 trim0 trim1 trim2 trim3 trim4 0 0 ota

* TAIL REPLICA
* One finger of the tail, with its gate and drain held at the tail's, carries the tail's current
* density, so its saturation voltage is the tail's. Device parameters of the ota itself are not
* readable once the cell is extracted.
etail rep_drain 0 xota.tail 0 1
egate rep_gate 0 xota.tail_gate 0 1
xrep rep_drain rep_gate vdd_ota vdd_ota sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOAD AND FEEDBACK
* About 0.7 pF per side, as in the amplify phase.
cloadp outp 0 0.7p
cloadn outn 0 0.7p
lfbp outp inn 1e12
lfbn outn inp 1e12
vdrive drive 0 dc 0 ac 0.5
edrive drive_n 0 drive 0 -1
cdrvp drive inp 1
cdrvn drive_n inn 1

.nodeset v(outp)=0.5 v(outn)=0.5 v(inp)=0.5 v(inn)=0.5

.control
set num_threads=1

* OPERATING POINT AND POWER
op
let ota_power_mw = -i(vota)*v(vdd_ota)*1e3
let bias_power_mw = -i(vbias)*v(vdd_bias)*1e3
let output_cm_mv = ((v(outp) + v(outn))/2 - v(vocm))*1e3
print ota_power_mw bias_power_mw output_cm_mv

* OPEN-LOOP GAIN
ac dec 20 10 2g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gmag = mag(gain)
meas ac unity_hz when gmag=1 fall=1
meas ac gain10m find gmag at=10e6
let dc_gain_db = db(gmag[0])
let gbw_mhz = gain10m*10
let unity_mhz = unity_hz/1e6
print dc_gain_db gbw_mhz unity_mhz

* INPUT COMMON-MODE RANGE
* The follower connection makes the input common mode equal to vocm. The tail device must stay
* 50 mV above its saturation voltage, and gm1 within 10%, from 0.35 to 0.65 V. gm1 is read as the
* open-loop gain at 10 MHz, which is gm1 over the Miller capacitance there.
set margin_min = 10
set gm_max = 0
set gm_min = 1e12
foreach level 0.35 0.40 0.45 0.50 0.55 0.60 0.65
  alter vvocm dc = $level
  op
  let margin = v(vdd_ota) - v(xota.tail) - abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < $margin_min
    set margin_min = "$&margin"
  end
  ac lin 1 10meg 10meg
  let gm1 = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  if gm1 > $gm_max
    set gm_max = "$&gm1"
  end
  if gm1 < $gm_min
    set gm_min = "$&gm1"
  end
end
alter vvocm dc = 0.5
op
let tail_margin_mv = $margin_min*1e3
let gm1_spread_pct = ($gm_max - $gm_min)/$gm_max*100
print tail_margin_mv gm1_spread_pct

* TRIM STEP
* With the follower connection outp - outn equals the offset that the trim adds at the inputs.
* Codes -15 and +15 are read at 0, 27 and 100 C, at this corner's supply.
let supply = v(vdd_ota)
set high = "$&supply"
set step_27 = 0
foreach celsius 27 0 100
  option temp = $celsius
  alter vtrim0 dc = $high
  alter vtrim1 dc = $high
  alter vtrim2 dc = $high
  alter vtrim3 dc = $high
  alter vtrim4 dc = 0
  op
  let low_code = v(outp) - v(outn)
  set low_value = "$&low_code"
  alter vtrim4 dc = $high
  op
  let step_mv = (v(outp) - v(outn) - $low_value)/30*1e3
  echo "trim_step_mv_$celsius = $&step_mv"
  strcmp is_27 "$celsius" "27"
  if $is_27 = 0
    set step_27 = "$&step_mv"
  else
    let drift_pct = (step_mv/$step_27 - 1)*100
    echo "trim_drift_pct_$celsius = $&drift_pct"
  end
end
rusage time
.endc

.end
