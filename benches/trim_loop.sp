* adc8 trim reference loop: phase margin of the loop that forces vocm across the trim string

.include $ROOT/spice/residue.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder refp refn t3 t4 t5 ladder

* LOOP PROBE
* The reference amplifier compares vfb with vocm and the string returns all of vfb, so
* H = vfb/vocm = T/(1 + T) and T = H/(1 - H). This is exact while the amplifier answers only to
* vocm - vfb, which needs a symmetric pair with an ideal tail. Near crossover the tail carries
* vocm into vfb, and the margin read here runs about 3 degrees above that of a Tian probe at the
* gate of M19.
vprobe vocm t4 dc 0 ac 1

* TRIM CODE
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* CMFB CLOCKS
* Static, with cmfb1 high as during most of a pass.
vcmfb1 cmfb1 0 {vdd}
vcmfb2 cmfb2 0 0

* TRACK-AND-HOLD STAND-IN
* The follower's output resistance is about 1.5 kohm.
vth th 0 0.5
rthp th thp 1.5k
rthn th thn 1.5k

* RESIDUE STAGE
* Pass-1 reset: rst, s_th, a_top and a_bot high, every other switch open.
vhigh high 0 {vdd}
xbias vdd 0 pb nb bias
xres vdd 0 thp thn sbp sbn outp outn refp refn t4 vocm pb nb cmfb1 cmfb2
+ trim0 trim1 trim2 trim3 trim4
+ high high 0 0 0 0 0 0 0 0 0 0 high 0 high 0 residue

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
set pm_min = 999
set ugf_max = 0
set gain_min = 999

* The DAC units share vg with the master. Code 00000 leaves them in triode with their switches
* open, and the full codes of either polarity put all fifteen in saturation.
foreach code 00000 01111 11111
  strcmp is_zero "$code" "00000"
  strcmp is_plus "$code" "01111"
  set level = $high
  if $is_zero = 0
    set level = 0
  end
  alter vtrim0 dc = $level
  alter vtrim1 dc = $level
  alter vtrim2 dc = $level
  alter vtrim3 dc = $level
  alter vtrim4 dc = $level
  if $is_plus = 0
    alter vtrim4 dc = 0
  end

  ac dec 40 10 1g
  let h = v(xres.xota.vfb)/v(vocm)
  let t = h/(1 - h)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)

  * A measure that fails keeps these values.
  let ugf = 0
  let ph_cross = 999
  meas ac ugf when tmag=1 fall=1
  meas ac ph_cross find tph when tmag=1 fall=1
  let pm = 180 + ph_cross
  let pm = pm - 360*floor((pm + 180)/360)
  if ugf = 0
    let pm = -180
  end
  if ph_cross = 999
    let pm = -180
  end

  * A loop that is positive at DC has no margin.
  if real(t[0]) < 0
    let pm = -180
  end
  let ugf_mhz = ugf/1e6
  let gain_db = db(tmag[0])
  echo "pm_deg_$code = $&pm"
  echo "ugf_mhz_$code = $&ugf_mhz"
  echo "dc_gain_db_$code = $&gain_db"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  if ugf_mhz > $ugf_max
    set ugf_max = "$&ugf_mhz"
  end
  if gain_db < $gain_min
    set gain_min = "$&gain_db"
  end
end

let pm_deg = $pm_min
let ugf_mhz = $ugf_max
let dc_gain_db = $gain_min
print pm_deg ugf_mhz dc_gain_db
rusage time
.endc

.end
