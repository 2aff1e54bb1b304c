* adc8 start-up: bias, track-and-hold and residue stage in pass-1 reset, three supply cases

.include $ROOT/spice/residue.spice

* SUPPLY
* One waveform serves the three cases: a ramp from start_frac*vdd that reaches vdd at tramp, then
* a dip to vlow from tdip. The ramp cases put the dip beyond the end of the run.
.param start_frac=0 tramp=10u tdip=1 vlow=0.8 tedge=0.1u tlow=1u
vramp supply 0 pwl(0 {start_frac*vdd} {tramp} {vdd} {tdip} {vdd} {tdip + tedge} {vlow}
+ {tdip + tedge + tlow} {vlow} {tdip + 2*tedge + tlow} {vdd})
rsupply supply vdd 10
cdecouple vdd 0 100p

* OUTPUT CLAMP
* The brown-out case starts from an operating point at full supply, which can settle on the
* output lockup (both outputs near vdd, pair cut off) in an ota prone to it, even with .nodeset. Its
* outputs are therefore held at a buffered copy of vocm until 20 ns. The ramp cases leave the
* clamp open.
.param clamp_v=0
vclamp clamp 0 pwl(0 {clamp_v} 20n {clamp_v} 21n 0)
eclamp clamp_ref 0 vocm 0 1
sclampp outp clamp_ref clamp 0 clamp
sclampn outn clamp_ref clamp 0 clamp
.model clamp sw vt=0.5 vh=0 ron=100 roff=1e12

* REFERENCES
* t4 gives vocm and vcmi, as in the core.
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
xladder vrefp vrefn t3 vocm t5 ladder

* BLOCK SUPPLIES
* Zero-volt sources read the current of each block.
vibias vdd vdd_bias 0
vith vdd vdd_th 0
vires vdd vdd_res 0
xbias vdd_bias 0 pb nb bias

* TRACK-AND-HOLD
* It tracks a 1.0 V input, which gives its hold nodes a DC path during the ramp.
vinp inp_src 0 {vicm}
vinn inn_src 0 {vicm}
rinp inp_src inp 1k
rinn inn_src inn 1k
xth vdd_th 0 inp inn thp thn track trackb nb track_hold

* RESIDUE STAGE
xres vdd_res 0 thp thn sbp sbn outp outn vrefp vrefn vocm vocm pb nb cmfb1 cmfb2 0 0 0 0 0
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst 0 residue

* CONTROL BUFFERS
* Pass-1 reset: rst, s_th, a_top and a_bot high, every other switch open. The buffers run from the
* ramping supply, so the control levels rise with it.
xdrst vdd 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdsth vdd 0 0 vdd vdd s_th sky130_fd_sc_hd__buf_2
xdatop vdd 0 0 vdd vdd a_top sky130_fd_sc_hd__buf_2
xdabot vdd 0 0 vdd vdd a_bot sky130_fd_sc_hd__buf_2
xdaamp 0 0 0 vdd vdd a_amp sky130_fd_sc_hd__buf_2
xdarp 0 0 0 vdd vdd a_rp sky130_fd_sc_hd__buf_2
xdarn 0 0 0 vdd vdd a_rn sky130_fd_sc_hd__buf_2
xdarz 0 0 0 vdd vdd a_rz sky130_fd_sc_hd__buf_2
xdbbot 0 0 0 vdd vdd b_bot sky130_fd_sc_hd__buf_2
xdbtop 0 0 0 vdd vdd b_top sky130_fd_sc_hd__buf_2
xdbamp 0 0 0 vdd vdd b_amp sky130_fd_sc_hd__buf_2
xdbrp 0 0 0 vdd vdd b_rp sky130_fd_sc_hd__buf_2
xdbrn 0 0 0 vdd vdd b_rn sky130_fd_sc_hd__buf_2
xdbrz 0 0 0 vdd vdd b_rz sky130_fd_sc_hd__buf_2
xdsota 0 0 0 vdd vdd s_ota sky130_fd_sc_hd__buf_2
xdtrk vdd 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xdtrkb 0 0 0 vdd vdd trackb sky130_fd_sc_hd__buf_2

* CMFB CLOCKS
* Non-overlapping 16 MHz phases with about 1 ns between them.
vclk1 clk1 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 30.7n 62.5n)
vclk2 clk2 0 pulse(0 {vdd} 31.45n 0.1n 0.1n 30.7n 62.5n)
xdcm1 clk1 0 0 vdd vdd cmfb1 sky130_fd_sc_hd__buf_2
xdcm2 clk2 0 0 vdd vdd cmfb2 sky130_fd_sc_hd__buf_2

* UNIT REPLICAS
* One nb unit and one pb unit of the bias, read outside the cells.
vinrep vdd nrep 0
xnrep nrep nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viprep prep 0 0
xprep prep pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CURRENT READING
* Each current is read through a 100 ns low-pass, so that the supply spikes at the CMFB clock edges
* do not count against its band. One volt stands for 1 mA.
fbias 0 bias_lp vibias 1
fth 0 th_lp vith 1
fres 0 res_lp vires 1
fnrep 0 nrep_lp vinrep 1
fprep 0 prep_lp viprep 1
rbias_lp bias_lp 0 1k
rth_lp th_lp 0 1k
rres_lp res_lp 0 1k
rnrep_lp nrep_lp 0 1k
rprep_lp prep_lp 0 1k
cbias_lp bias_lp 0 100p
cth_lp th_lp 0 100p
cres_lp res_lp 0 100p
cnrep_lp nrep_lp 0 100p
cprep_lp prep_lp 0 100p

.control
set num_threads=1
option noinit
set judged = ( bias_ua th_ua residue_ua nb_unit_ua pb_unit_ua tail_v output_cm_mv vfb_mv )
set currents = ( bias_ua th_ua residue_ua nb_unit_ua pb_unit_ua )
set reference_ok = 0
set time_us = 1000
set fast_ramp_us = 1000
set brownout_us = 1000

* The brown-out case runs first. Its average from 2 to 2.9 us, just before the dip, gives the
* expected value of every current and of the tail voltage, and each band is 5% of that value. The output common
* mode and vfb are expected at vocm, within 5% of vocm. Each case then gives the time from the
* supply's return until the last judged quantity enters its band, or 1000 if any quantity is
* outside its band in the last 2 us of the run.
foreach case brownout ramp10 ramp1
  strcmp is_brownout "$case" "brownout"
  strcmp is_ramp10 "$case" "ramp10"
  strcmp is_ramp1 "$case" "ramp1"

  * SUPPLY CASE
  if $is_brownout = 0
    alterparam start_frac = 1
    alterparam tramp = 10n
    alterparam tdip = 3u
    alterparam clamp_v = 1
    set t_stop = 8e-6
    set t_return = 4.2e-6
  end
  if $is_ramp10 = 0
    alterparam start_frac = 0
    alterparam tramp = 10u
    alterparam tdip = 1
    alterparam clamp_v = 0
    set t_stop = 14e-6
    set t_return = 10e-6
  end
  if $is_ramp1 = 0
    alterparam start_frac = 0
    alterparam tramp = 1u
    alterparam tdip = 1
    alterparam clamp_v = 0
    set t_stop = 6e-6
    set t_return = 1e-6
  end
  reset
  save outp outn vocm xres.xota.vfb xres.xota.tail bias_lp th_lp res_lp nrep_lp prep_lp
  tran 10n $t_stop 0 20n
  rusage time
  let bias_ua = abs(v(bias_lp))*1e3
  let th_ua = abs(v(th_lp))*1e3
  let residue_ua = abs(v(res_lp))*1e3
  let nb_unit_ua = abs(v(nrep_lp))*1e3
  let pb_unit_ua = abs(v(prep_lp))*1e3
  let tail_v = v(xres.xota.tail)
  let output_cm_mv = ((v(outp) + v(outn))/2 - v(vocm))*1e3
  let vfb_mv = (v(xres.xota.vfb) - v(vocm))*1e3

  * EXPECTED VALUES
  if $is_brownout = 0
    set ref_plot = "$curplot"
    let measured = 0
    foreach q $judged
      let reference_$q = -1e30
      meas tran reference_$q avg $q from=2e-6 to=2.9e-6
      let expect_$q = reference_$q
      let band_$q = 0.05*abs(expect_$q)
      if expect_$q > -1e29
        let measured = measured + 1
      end
    end
    let band_output_cm_mv = 0.05*v(vocm)[length(time) - 1]*1e3
    let band_vfb_mv = band_output_cm_mv
    let normal = (abs(reference_output_cm_mv) lt band_output_cm_mv) & (abs(reference_vfb_mv) lt band_vfb_mv)
    if measured = 8
      if normal
        set reference_ok = 1
      end
    end
    let expect_output_cm_mv = 0
    let expect_vfb_mv = 0
  end

  * JUDGED QUANTITIES
  let last_out = 0
  foreach q $judged
    let outside = abs($q - {$ref_plot}.expect_$q) gt {$ref_plot}.band_$q
    let late = vecmax(outside*time)
    if late > last_out
      let last_out = late
    end
    let final = {$q}[length($q) - 1]
    echo "{$q}_$case = $&final"
  end
  let settle_us = (last_out - $t_return)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  if last_out > $t_stop - 2e-6
    let settle_us = 1000
  end
  if $reference_ok = 0
    let settle_us = 1000
  end
  if $is_brownout = 0
    set brownout_us = "$&settle_us"
  end
  if $is_ramp1 = 0
    set fast_ramp_us = "$&settle_us"
  end

  * The locked bias_startup row counts every current within 5% of its own final value.
  if $is_ramp10 = 0
    let last_own = 0
    foreach q $currents
      let final = {$q}[length($q) - 1]
      let late = vecmax((abs($q - final) gt 0.05*final)*time)
      if late > last_own
        let last_own = late
      end
    end
    let own_us = (last_own - $t_return)*1e6
    if own_us < 0
      let own_us = 0
    end
    if settle_us > 999
      let own_us = 1000
    end
    set time_us = "$&own_us"
  end
end

if $reference_ok = 0
  echo "no normal state at full supply before the dip, so every case counts as not started"
end
let time_us = $time_us
let fast_ramp_us = $fast_ramp_us
let brownout_us = $brownout_us
print time_us fast_ramp_us brownout_us
.endc

.end
