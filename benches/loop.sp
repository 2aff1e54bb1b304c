* adc8 residue stage loop gain: differential and common-mode phase margins in each phase load

* The residue level is wired here by hand, as in spice/residue.spice, so that a Tian probe can sit
* between the ota outputs and the mdac. The CMFB clocks are static, and each phase load is run
* twice: with cmfb1 high (sense and refresh capacitors on the outputs) and with cmfb2 high (sense
* capacitors only).

.include $ROOT/spice/residue.spice

* NEIGHBOURS
* A configuration that lists these cells supplies its own copies, and these are dropped.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/comparator.spice

* SUPPLY AND REFERENCES
* vocm and vcmi both come from the ladder's middle tap, as in the core. vvocm in series with the
* ota's vocm pin carries the common-mode injection.
vsup vdd 0 {vdd}
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder refp refn t3 t4 t5 ladder
vvocm vocm t4 dc 0 ac 0
vcmfb1 cmfb1 0 {vdd}
vcmfb2 cmfb2 0 0

* TRACK-AND-HOLD STAND-IN
* The follower's output resistance is about 1.5 kohm.
vth th 0 0.5
rthp th thp 1.5k
rthn th thn 1.5k

* SWITCH CONTROLS
va_bot a_bot 0 0
va_top a_top 0 0
va_amp a_amp 0 0
va_rp a_rp 0 0
va_rn a_rn 0 0
va_rz a_rz 0 0
vb_bot b_bot 0 0
vb_top b_top 0 0
vb_amp b_amp 0 0
vb_rp b_rp 0 0
vb_rn b_rn 0 0
vb_rz b_rz 0 0
vs_th s_th 0 0
vs_ota s_ota 0 0
vrst rst 0 0
vclr clr 0 0

* RESIDUE STAGE
xbias vdd 0 pb nb bias
xota vdd 0 sumn sump retp retn vocm pb nb cmfb1 cmfb2 0 0 0 0 0 clr rst ota
xmdac vdd 0 thp thn outp outn sump sumn refp refn t4 sbp sbn
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr mdac
xwires 0 sbp sbn outp outn sump sumn residue_wires

* TIAN PROBE AT THE OTA OUTPUTS
vinjp outp retp dc 0 ac 0
vinjn outn retn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* The sum nodes hold charge only. These inductors close the loop at DC, as reset does, and are
* open from a few hertz up.
ldcp outp sump 1e12
ldcn outn sumn 1e12

* COMPARATORS ON THE BUS
* The strobe is held high, as during most of the amplify phase.
vstrobe strobe 0 {vdd}
xcmphi vdd 0 sbp sbn t5 t3 strobe hi_p hi_n comparator
xcmplo vdd 0 sbp sbn t3 t5 strobe lo_p lo_n comparator

.nodeset v(retp)=0.5 v(retn)=0.5 v(sump)=0.5 v(sumn)=0.5

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
set pm_dm_min = 999
set pm_cm_min = 999

foreach clock _cmfb1 _cmfb2
  strcmp is_cmfb1 "$clock" "_cmfb1"
  if $is_cmfb1 = 0
    alter vcmfb1 dc = $high
    alter vcmfb2 dc = 0
  else
    alter vcmfb1 dc = 0
    alter vcmfb2 dc = $high
  end
  foreach load amp_a amp_b reset clear
    * STATIC SWITCH STATE
    alter va_bot dc = 0
    alter va_top dc = 0
    alter va_amp dc = 0
    alter va_rp dc = 0
    alter vb_bot dc = 0
    alter vb_top dc = 0
    alter vb_amp dc = 0
    alter vb_rp dc = 0
    alter vs_th dc = 0
    alter vs_ota dc = 0
    alter vrst dc = 0
    alter vclr dc = 0
    strcmp is_amp_a "$load" "amp_a"
    strcmp is_amp_b "$load" "amp_b"
    if $is_amp_a = 0
      alter va_amp dc = $high
      alter va_rp dc = $high
      alter vb_top dc = $high
      alter vb_bot dc = $high
      alter vs_ota dc = $high
    end
    if $is_amp_b = 0
      alter vb_amp dc = $high
      alter vb_rp dc = $high
      alter va_top dc = $high
      alter va_bot dc = $high
      alter vs_ota dc = $high
    end
    strcmp is_reset "$load" "reset"
    strcmp is_clear "$load" "clear"
    if $is_reset = 0
      alter vrst dc = $high
      alter vs_th dc = $high
      alter va_top dc = $high
      alter va_bot dc = $high
    end
    * The output clear of early pass 1 shorts the differential loop, so only its common mode is read.
    if $is_clear = 0
      alter vrst dc = $high
      alter vclr dc = $high
      alter vs_th dc = $high
      alter va_top dc = $high
      alter va_bot dc = $high
    end

    * DIFFERENTIAL LOOP, VOLTAGE INJECTION
    if $is_clear <> 0
      alter vinjp ac = 1
      alter vinjn ac = -1
      ac dec 20 10 2g
      let tv = -(v(retp) - v(retn))/(v(outp) - v(outn))
      set plot_v = "$curplot"

      * DIFFERENTIAL LOOP, CURRENT INJECTION
      alter vinjp ac = 0
      alter vinjn ac = 0
      alter iinjp ac = 1
      alter iinjn ac = -1
      ac dec 20 10 2g
      let iy = (i(vinjp) - i(vinjn))/2
      let ti = iy/(1 - iy)
      let t = ({$plot_v}.tv*ti - 1)/({$plot_v}.tv + ti + 2)
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
      meas ac ugf_dm when tmag=1 fall=1
      meas ac ph_dm find tph when tmag=1 fall=1
      let pm = 180 + ph_dm
      let pm = pm - 360*floor((pm + 180)/360)
      * A loop that is positive at DC has no margin.
      if real(t[0]) < 0
        let pm = -180
      end
      let gain_db = db(tmag[0])
      set wr_singlescale
      set wr_vecnames
      wrdata loop_dm_{$load}{$clock}.dat tmag tph
      echo "pm_dm_deg_$load$clock = $&pm"
      let ugf_mhz = ugf_dm/1e6
      echo "ugf_dm_mhz_$load$clock = $&ugf_mhz"
      echo "loop_gain_dm_db_$load$clock = $&gain_db"
      if pm < $pm_dm_min
        set pm_dm_min = "$&pm"
      end
    end

    * COMMON-MODE LOOP
    * Two paths close it: the CMFB pair, and the input pair, whose tail follows the sum-node common
    * mode through Cf. Both end on xp and xn. The CMFB path is read by injecting at vocm, which only
    * drives that pair's reference gates, and the outer path by the Tian probe in common mode. Their
    * return ratios m1 and m2 combine into the loop gain of the shared second stage:
    * T = (m1 + m2 + 2 m1 m2)/(1 - m1 m2).
    * Because cms follows vocm, the vocm reading is off by the CMFB pair's common-mode rejection
    * wherever the loop gain exceeds it. Its low-frequency value is therefore not used, and the
    * margin is read at the crossover only.
    alter iinjp ac = 0
    alter iinjn ac = 0
    alter vvocm ac = 1
    ac dec 20 10 2g
    let m1 = v(xota.cms)/(v(vocm) - v(xota.cms))
    set plot_m1 = "$curplot"
    alter vvocm ac = 0
    alter vinjp ac = 1
    alter vinjn ac = 1
    ac dec 20 10 2g
    let tv = -(v(retp) + v(retn))/(v(outp) + v(outn))
    set plot_v = "$curplot"
    alter vinjp ac = 0
    alter vinjn ac = 0
    alter iinjp ac = 1
    alter iinjn ac = 1
    ac dec 20 10 2g
    let iy = (i(vinjp) + i(vinjn))/2
    let ti = iy/(1 - iy)
    let m2 = ({$plot_v}.tv*ti - 1)/({$plot_v}.tv + ti + 2)
    let tc = ({$plot_m1}.m1 + m2 + 2*{$plot_m1}.m1*m2)/(1 - {$plot_m1}.m1*m2)
    let tcmag = mag(tc)
    let tcph = 180/pi*cph(tc)
    meas ac ugf_cm when tcmag=1 fall=1
    meas ac ph_cm find tcph when tcmag=1 fall=1
    let pm = 180 + ph_cm
    let pm = pm - 360*floor((pm + 180)/360)
    let ugf_mhz = ugf_cm/1e6
    echo "pm_cm_deg_$load$clock = $&pm"
    echo "ugf_cm_mhz_$load$clock = $&ugf_mhz"
    alter iinjp ac = 0
    alter iinjn ac = 0
    if pm < $pm_cm_min
      set pm_cm_min = "$&pm"
    end
  end
end

let pm_dm_deg = $pm_dm_min
let pm_cm_deg = $pm_cm_min
print pm_dm_deg pm_cm_deg
rusage time
.endc

.end
