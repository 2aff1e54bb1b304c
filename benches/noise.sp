Input-referred noise of the converter, estimated from .noise and sampling kT/C
.option num_threads=1

* ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is an
* estimate. Each sampling step is a separate copy of the circuit frozen in that phase: its .noise is
* integrated over the band and referred to the input, and the sums add in power.

* KLU breaks .noise.
.option klu=0 sparse=1

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 pb nb bias
vrp vrefp 0 {0.5+vref/2}
vrn vrefn 0 {0.5-vref/2}
rrp vrefp refp 10
rrn vrefn refn 10
xlad refp refn t3 t4 t5 ladder
vhigh high 0 {vdd}
vstb strobe 0 0

* INPUT
vx x 0 dc 0 ac 1
bsp sp 0 v={vicm}+v(x)/2
bsn sn 0 v={vicm}-v(x)/2
rsp sp inp 1k
rsn sn inn 1k

* HOLD CAPACITORS WHILE TRACKING
* The noise on the hold nodes at the end of tracking is the kT/C that the hold capacitors sample.
xtrack vdd 0 inp inn trkp trkn high 0 nb track_hold
xct1 trkp t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
xct2 trkn t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1

* FOLLOWER WHILE HOLDING
* The follower drives one capacitor pair and both comparators, as in the first pass.
xhold vdd 0 inp inn thp thn 0 high nb track_hold
xch1 thp t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
xch2 thn t4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
* The hold nodes hold charge only. These inductors set them to the input level at DC and are open
* from a few hertz up, so the held value is right and no noise is added.
lhp inp xhold.holdp 1e12
lhn inn xhold.holdn 1e12
xcwires 0 thp thn t3 t4 t5 strobe core_wires
xhhi vdd 0 thp thn t5 t3 strobe hhi_p hhi_n comparator
xhlo vdd 0 thp thn t3 t5 strobe hlo_p hlo_n comparator

* KT/C OF ONE CAPACITOR SIDE
* A plain resistor and a 0.5 pF kit capacitor give kT/C at the corner temperature.
rkt ktin kt 1k
vkt ktin 0 dc 0 ac 1
xckt kt 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1

* RESIDUE STAGE IN AMPLIFY
* Pair A amplifies with d = +1, pair B samples the bus, the ota drives the bus and both comparators
* load it. The CMFB clocks are static with cmfb1 high. The track-and-hold output is idle at 0.5 V.
.include $ROOT/spice/core.spice
vidle idle 0 0.5
xres vdd 0 idle idle sbp sbn outp outn refp refn t4 t4 pb nb high 0
+ 0 0 0 0 0
+ 0 0 high high 0 0 high high 0 0 0 0 0 high 0 0 residue
* The sum nodes hold charge only. These inductors close the loop at DC, as reset does.
ldcp outp xres.sump 1e12
ldcn outn xres.sumn 1e12
xrhi vdd 0 sbp sbn t5 t3 strobe rhi_p rhi_n comparator
xrlo vdd 0 sbp sbn t3 t5 strobe rlo_p rlo_n comparator

* ACROSS PAIR B
* The residue that pair B keeps is the voltage across its capacitors, top plates less bottom
* plates, so the noise of the bottom-plate switches and of vcmi counts too. Cs and Cf count half each.
eacross1 across1 0 xres.xmdac.cs_bp xres.xmdac.bot_bp 0.5
eacross2 across2 across1 xres.xmdac.cf_bp xres.xmdac.bot_bp 0.5
eacross3 across3 across2 xres.xmdac.bot_bn xres.xmdac.cs_bn 0.5
eacross4 across across3 xres.xmdac.bot_bn xres.xmdac.cf_bn 0.5

.control
set sqrnoise
op
print v(xhold.holdp) v(xhold.holdn) v(thp) v(thn) v(xres.sump) v(xres.sumn) v(outp) v(outn)

* INTEGRATION BAND
* From 1 Hz, one over a 1 s record, which is longer than the code-density record, so flicker noise
* of a slow telemetry reading counts. Up to 10 GHz, far past every pole.
* Each total is kept in a shell variable, because every analysis opens new plots.
noise v(xtrack.holdp,xtrack.holdn) vx dec 20 1 10g
let total = onoise_total
set hold_v2 = "$&total"

noise v(thp,thn) vx dec 20 1 10g
let total = onoise_total
set follower_v2 = "$&total"

noise v(kt) vkt dec 20 1 10g
let total = onoise_total
set kt_v2 = "$&total"

noise v(across) vx dec 20 1 10g
let total = onoise_total
set amplify_v2 = "$&total"

* REFERRED TO THE INPUT
* The four mean squares go to noise_terms.txt, and python3 -m adc8.noise_post weighs them.
echo $hold_v2 $follower_v2 $kt_v2 $amplify_v2 > noise_terms.txt
echo "input_lsb is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis"
rusage time
.endc
.end
