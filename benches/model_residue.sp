adc8 residue stage block run for the model: static and settled transfer of pairs A and B

.include $ROOT/spice/residue.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/comparator.spice
* The default tolerance, as in the converter run that the model is held against.

* The model bench writes residue_controls.spice for each run: sources src_* for every switch
* control, thp_src and thn_src for the held input, and the .tran card.
.include residue_controls.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder refp refn t3 mid t5 ladder
rvocm mid vocm 1
rvcmi mid vcmi 1

* TRIM AT CODE 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* TRACK-AND-HOLD STAND-IN
* Held input through the follower's 1.5 kohm output resistance.
rthp thp_src thp 1.5k
rthn thn_src thn 1.5k

* CONTROL BUFFERS
xdrv1 src_a_bot 0 0 vdd vdd a_bot sky130_fd_sc_hd__buf_2
xdrv2 src_a_top 0 0 vdd vdd a_top sky130_fd_sc_hd__buf_2
xdrv3 src_a_amp 0 0 vdd vdd a_amp sky130_fd_sc_hd__buf_2
xdrv4 src_a_rp 0 0 vdd vdd a_rp sky130_fd_sc_hd__buf_2
xdrv5 src_a_rn 0 0 vdd vdd a_rn sky130_fd_sc_hd__buf_2
xdrv6 src_a_rz 0 0 vdd vdd a_rz sky130_fd_sc_hd__buf_2
xdrv7 src_b_bot 0 0 vdd vdd b_bot sky130_fd_sc_hd__buf_2
xdrv8 src_b_top 0 0 vdd vdd b_top sky130_fd_sc_hd__buf_2
xdrv9 src_b_amp 0 0 vdd vdd b_amp sky130_fd_sc_hd__buf_2
xdrv10 src_b_rp 0 0 vdd vdd b_rp sky130_fd_sc_hd__buf_2
xdrv11 src_b_rn 0 0 vdd vdd b_rn sky130_fd_sc_hd__buf_2
xdrv12 src_b_rz 0 0 vdd vdd b_rz sky130_fd_sc_hd__buf_2
xdrv13 src_s_th 0 0 vdd vdd s_th sky130_fd_sc_hd__buf_2
xdrv14 src_s_ota 0 0 vdd vdd s_ota sky130_fd_sc_hd__buf_2
xdrv15 src_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdrv16 src_cmfb1 0 0 vdd vdd cmfb1 sky130_fd_sc_hd__buf_2
xdrv17 src_cmfb2 0 0 vdd vdd cmfb2 sky130_fd_sc_hd__buf_2
xdrv18 src_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xdrv19 src_clr 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* RESIDUE STAGE
xbias vdd 0 pb nb bias
xres vdd 0 thp thn sbp sbn outp outn refp refn vcmi vocm pb nb cmfb1 cmfb2 trim0 trim1 trim2 trim3 trim4
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr residue

* COMPARATORS ON THE BUS
xcmphi vdd 0 sbp sbn t5 t3 strobe hi_p hi_n comparator
xcmplo vdd 0 sbp sbn t3 t5 strobe lo_p lo_n comparator

.control
set num_threads=1
run
let residue = v(outp) - v(outn)
let bus = v(sbp) - v(sbn)
let vref_chip = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata residue.dat residue bus vref_chip v(vdd)
rusage time
.endc

.end
