* adc8 ota lock-up: residue stage in pass-1 reset, released with both outputs near vdd

.include $ROOT/spice/residue.spice

* SUPPLY AND REFERENCES
* t4 gives vocm and vcmi, as in the core.
vsup vdd 0 {vdd}
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
xladder vrefp vrefn t3 vocm t5 ladder
xbias vdd 0 pb nb bias

* TRACK-AND-HOLD
vinp inp_src 0 {vicm}
vinn inn_src 0 {vicm}
rinp inp_src inp 1k
rinn inn_src inn 1k
xth vdd 0 inp inn thp thn track trackb nb track_hold

* RESIDUE STAGE
xres vdd 0 thp thn sbp sbn outp outn vrefp vrefn vocm vocm pb nb cmfb1 cmfb2 0 0 0 0 0
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst 0 residue

* PASS-1 RESET
* rst, s_th, a_top and a_bot high, every other switch open, the track-and-hold tracking.
vhigh high 0 {vdd}
vlow low 0 0
xdrst high 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdsth high 0 0 vdd vdd s_th sky130_fd_sc_hd__buf_2
xdatop high 0 0 vdd vdd a_top sky130_fd_sc_hd__buf_2
xdabot high 0 0 vdd vdd a_bot sky130_fd_sc_hd__buf_2
xdaamp low 0 0 vdd vdd a_amp sky130_fd_sc_hd__buf_2
xdarp low 0 0 vdd vdd a_rp sky130_fd_sc_hd__buf_2
xdarn low 0 0 vdd vdd a_rn sky130_fd_sc_hd__buf_2
xdarz low 0 0 vdd vdd a_rz sky130_fd_sc_hd__buf_2
xdbbot low 0 0 vdd vdd b_bot sky130_fd_sc_hd__buf_2
xdbtop low 0 0 vdd vdd b_top sky130_fd_sc_hd__buf_2
xdbamp low 0 0 vdd vdd b_amp sky130_fd_sc_hd__buf_2
xdbrp low 0 0 vdd vdd b_rp sky130_fd_sc_hd__buf_2
xdbrn low 0 0 vdd vdd b_rn sky130_fd_sc_hd__buf_2
xdbrz low 0 0 vdd vdd b_rz sky130_fd_sc_hd__buf_2
xdsota low 0 0 vdd vdd s_ota sky130_fd_sc_hd__buf_2
xdtrk high 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xdtrkb low 0 0 vdd vdd trackb sky130_fd_sc_hd__buf_2

* CMFB CLOCKS
* 16 MHz, as phases gives them: cmfb1 from 6.1 ns after the rising edge to the falling edge,
* cmfb2 from 0.5 ns after the falling edge for 5.6 ns.
vcmfb1 src_cmfb1 0 pulse(0 {vdd} 6.1n 0.1n 0.1n 25n 62.5n)
vcmfb2 src_cmfb2 0 pulse(0 {vdd} 31.75n 0.1n 0.1n 5.6n 62.5n)
xdcm1 src_cmfb1 0 0 vdd vdd cmfb1 sky130_fd_sc_hd__buf_2
xdcm2 src_cmfb2 0 0 vdd vdd cmfb2 sky130_fd_sc_hd__buf_2

* OUTPUT CLAMP
* Both outputs start at vdd, a state that a supply ramp with reset closed can leave. The sum nodes
* follow them, the input pair is cut off and its tail sits at vdd. The clamp opens from 20 to 21 ns.
vclamp clamp 0 pwl(0 1 20n 1 21n 0)
sclampp outp vdd clamp 0 clamp
sclampn outn vdd clamp 0 clamp
.model clamp sw vt=0.5 vh=0 ron=100 roff=1e12

.control
set num_threads=1
option noinit
save outp outn vocm xres.xota.tail
tran 1n 2u 0 5n
rusage time

* RECOVERY
* Time from the release until the output common mode stays within 5% of vocm. A stage whose
* common mode is outside that band in the last microsecond has not recovered and reads 1000.
let release = 21e-9
let output_cm_mv = ((v(outp) + v(outn))/2 - v(vocm))*1e3
let band_mv = 0.05*v(vocm)[length(time) - 1]*1e3
let outside = abs(output_cm_mv) gt band_mv
let last_out = vecmax(outside*time)
let recovery_us = (last_out - release)*1e6
if recovery_us < 0
  let recovery_us = 0
end
if last_out > 1e-6
  let recovery_us = 1000
end
let final_cm_mv = output_cm_mv[length(time) - 1]
let final_tail_v = v(xres.xota.tail)[length(time) - 1]
print final_cm_mv final_tail_v recovery_us
.endc

.end
