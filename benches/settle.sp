* adc8 residue settling: one amplify pass with a full-scale residue on pair A

.include $ROOT/spice/residue.spice

* NEIGHBOURS
* A configuration that lists these cells supplies its own copies, and these are dropped.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/comparator.spice
.option reltol=1e-4

* Case 1 samples +0.49 V with d = +1, case 2 samples +0.245 V with d = 0. Both leave a residue
* near +0.49 V. Pair B first takes -0.49 V, the opposite full scale that it may hold from an
* earlier pass, so the ota must swing it across the whole range.
.param vin=0.49 dplus=1 dzero=0
.param edge=500n

* SUPPLY AND REFERENCES
* vocm and vcmi both come from the ladder's middle tap.
vsup vdd 0 {vdd}
vrefp refp_src 0 0.75
vrefn refn_src 0 0.25
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder refp refn t3 mid t5 ladder
rvocm mid vocm 1
rvcmi mid vcmi 1

* TRACK-AND-HOLD STAND-IN
* Held input through the follower's 1.5 kohm output resistance.
.param told=200n
vthp thp_src 0 pwl(0 0.255 {told + 1n} 0.255 {told + 2n} {0.5 + vin/2})
vthn thn_src 0 pwl(0 0.745 {told + 1n} 0.745 {told + 2n} {0.5 - vin/2})
rthp thp_src thp 1.5k
rthn thn_src thn 1.5k

* PASS TIMING
* Pair B leaves the bus at told. Pass 1 runs until the edge: ota in reset, pair A on the bus. At
* the edge the bottom plates open, the top plates 0.5 ns later, the bus source and reset go at
* 4.5 ns and pair A amplifies from 5.5 ns while pair B samples the output.
.param tbot={edge} ttop={edge + 0.5n} trel={edge + 4.5n} tamp={edge + 5.5n} rise=0.1n
vsrc_a_bot src_a_bot 0 pwl(0 {vdd} {tbot} {vdd} {tbot + rise} 0)
vsrc_a_top src_a_top 0 pwl(0 {vdd} {ttop} {vdd} {ttop + rise} 0)
vsrc_s_th src_s_th 0 pwl(0 {vdd} {trel} {vdd} {trel + rise} 0)
vsrc_rst src_rst 0 pwl(0 {vdd} {trel} {vdd} {trel + rise} 0)
vsrc_a_amp src_a_amp 0 pwl(0 0 {tamp} 0 {tamp + rise} {vdd})
vsrc_a_rp src_a_rp 0 pwl(0 0 {tamp} 0 {tamp + rise} {dplus*vdd})
vsrc_a_rz src_a_rz 0 pwl(0 0 {tamp} 0 {tamp + rise} {dzero*vdd})
vsrc_b_top src_b_top 0 pwl(0 {vdd} {told + 0.5n} {vdd} {told + 0.5n + rise} 0 {tamp} 0 {tamp + rise} {vdd})
vsrc_b_bot src_b_bot 0 pwl(0 {vdd} {told} {vdd} {told + rise} 0 {tamp} 0 {tamp + rise} {vdd})
vsrc_s_ota src_s_ota 0 pwl(0 0 {tamp} 0 {tamp + rise} {vdd})
vsrc_idle idle 0 0
* The output clear of pass 1, from 6 ns after the edge before to its falling clock edge.
vsrc_clr src_clr 0 pwl(0 0 {edge - 56.5n} 0 {edge - 56.5n + rise} {vdd} {edge - 31.25n} {vdd} {edge - 31.25n + rise} 0)

* CMFB CLOCKS
* 16 MHz, as phases gives them: cmfb1 from 6.1 ns after the edge to the falling clock edge,
* cmfb2 from 0.5 ns after the falling edge for 5.6 ns.
vsrc_cmfb1 src_cmfb1 0 pulse(0 {vdd} {edge + 6.1n - 62.5n*8} 0.1n 0.1n 25n 62.5n)
vsrc_cmfb2 src_cmfb2 0 pulse(0 {vdd} {edge + 31.75n - 62.5n*8} 0.1n 0.1n 5.6n 62.5n)

* CONTROL BUFFERS
xdrv1 src_a_bot 0 0 vdd vdd a_bot sky130_fd_sc_hd__buf_2
xdrv2 src_a_top 0 0 vdd vdd a_top sky130_fd_sc_hd__buf_2
xdrv3 src_a_amp 0 0 vdd vdd a_amp sky130_fd_sc_hd__buf_2
xdrv4 src_a_rp 0 0 vdd vdd a_rp sky130_fd_sc_hd__buf_2
xdrv5 idle 0 0 vdd vdd a_rn sky130_fd_sc_hd__buf_2
xdrv6 src_a_rz 0 0 vdd vdd a_rz sky130_fd_sc_hd__buf_2
xdrv7 src_b_bot 0 0 vdd vdd b_bot sky130_fd_sc_hd__buf_2
xdrv8 src_b_top 0 0 vdd vdd b_top sky130_fd_sc_hd__buf_2
xdrv9 idle 0 0 vdd vdd b_amp sky130_fd_sc_hd__buf_2
xdrv10 idle 0 0 vdd vdd b_rp sky130_fd_sc_hd__buf_2
xdrv11 idle 0 0 vdd vdd b_rn sky130_fd_sc_hd__buf_2
xdrv12 idle 0 0 vdd vdd b_rz sky130_fd_sc_hd__buf_2
xdrv13 src_s_th 0 0 vdd vdd s_th sky130_fd_sc_hd__buf_2
xdrv14 src_s_ota 0 0 vdd vdd s_ota sky130_fd_sc_hd__buf_2
xdrv15 src_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdrv16 src_cmfb1 0 0 vdd vdd cmfb1 sky130_fd_sc_hd__buf_2
xdrv17 src_cmfb2 0 0 vdd vdd cmfb2 sky130_fd_sc_hd__buf_2
xdrv19 src_clr 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* RESIDUE STAGE
xbias vdd 0 pb nb bias
xres vdd 0 thp thn sbp sbn outp outn refp refn vcmi vocm pb nb cmfb1 cmfb2 0 0 0 0 0
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr residue

* COMPARATORS ON THE BUS
* Strobed 1 ns after the edge and reset with the new configuration, as phases does.
vsrc_strobe src_strobe 0 pulse(0 {vdd} {edge + 1n - 62.5n*8} 0.1n 0.1n 4.4n 62.5n)
xdrv18 src_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xcmphi vdd 0 sbp sbn t5 t3 strobe hi_p hi_n comparator
xcmplo vdd 0 sbp sbn t3 t5 strobe lo_p lo_n comparator

.control
set num_threads=1
foreach case 1 2
  strcmp is_first "$case" "1"
  if $is_first = 0
    alterparam vin = 0.49
    alterparam dplus = 1
    alterparam dzero = 0
    set decision = 1
  else
    alterparam vin = 0.245
    alterparam dplus = 0
    alterparam dzero = 1
    set decision = 0
  end
  reset
  * A 0.2 ns step cap reads every settling time within 0.04 ns and every residue within 8 uV of a
  * 50 ps cap, at less than half the cost.
  tran 10p 565n 0 200p
  let residue = v(outp) - v(outn)
  let half = v(vdd)[0]/2
  meas tran t_close when v(a_amp)=half rise=1
  meas tran t_end when v(src_a_bot)=half fall=1
  let t_pass = t_end + 62.5n
  meas tran final find residue at=t_pass
  meas tran vref_chip find v(refp) at=t_pass
  meas tran vref_low find v(refn) at=t_pass
  set wr_singlescale
  set wr_vecnames
  wrdata settle{$case}.dat residue v(a_amp) v(src_a_bot) v(vdd)
  meas tran held find v(thp_src) at=t_end
  let ideal = 2*(2*held - 1) - $decision*(vref_chip - vref_low)
  let final_mv = final*1e3
  let error_mv = (final - ideal)*1e3
  echo "residue_mv_case$case = $&final_mv"
  echo "residue_error_mv_case$case = $&error_mv"
end
rusage time
.endc

.end
