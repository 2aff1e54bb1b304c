adc8 whole converter, stepped input

.include $ROOT/spice/adc8.spice

.param tclk=62.5n tconv=500n tfirst=72.5n

* A 1 Tohm shunt on every node gives the capacitor plates between open switches a DC path, so the
* operating point converges without the transient fallback. It leaks 0.5 pA, 1 uV on a pair over a
* conversion.
.option rshunt=1e12
.param vcm_ref=0.5

* SUPPLY, REFERENCE, CLOCK
vsup vdd 0 {vdd}
vrp vrp_src 0 {vcm_ref + vref/2}
vrn vrn_src 0 {vcm_ref - vref/2}
rrp vrp_src vrefp 10
rrn vrn_src vrefn 10
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_src clk 50
* Reset is released 30 ns after an edge, so the next edge starts pass 1 at tfirst.
vrst rst_src 0 pwl(0 0 40n 0 40.5n {vdd})
rrst rst_src rst_n 50

* STEPPED INPUT
* Levels sit at code centres. Level 8 steps in 2 ns after the level-7 sampling edge,
* so a track switch that closes early shows as a wrong code 7.
.param l1=-0.52     l2=-0.490234 l3=-0.396484 l4=-0.298828 l5=-0.197266
.param l6=-0.123047 l7=-0.029297 l8=0.158203  l9=0.001953  l10=0.126953
.param l11=0.201172 l12=0.298828 l13=0.396484 l14=0.490234 l15=0.52
.func tk(k) {tfirst + (k - 1)*tconv + 100n}
vdiff vd 0 pwl(0 {l1} {tk(1)} {l1} {tk(1)+1n} {l2} {tk(2)} {l2} {tk(2)+1n} {l3}
+ {tk(3)} {l3} {tk(3)+1n} {l4} {tk(4)} {l4} {tk(4)+1n} {l5} {tk(5)} {l5} {tk(5)+1n} {l6}
+ {tk(6)} {l6} {tk(6)+1n} {l7}
+ {tk(7)-98n} {l7} {tk(7)-97n} {l8}
+ {tk(8)} {l8} {tk(8)+1n} {l9} {tk(9)} {l9} {tk(9)+1n} {l10} {tk(10)} {l10} {tk(10)+1n} {l11}
+ {tk(11)} {l11} {tk(11)+1n} {l12} {tk(12)} {l12} {tk(12)+1n} {l13} {tk(13)} {l13} {tk(13)+1n} {l14}
+ {tk(14)} {l14} {tk(14)+1n} {l15})
einp inp_src 0 vd 0 0.5
vcmp inp_cm inp_src {vicm}
einn inn_src 0 vd 0 -0.5
vcmn inn_cm inn_src {vicm}
rinp inp_cm inp 1k
rinn inn_cm inn 1k

* MACRO
xadc vdd 0 inp inn vrefp vrefn clk rst_n 0 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 code7 valid adc8

* OUTPUT LOADS
xl0 code0 0 0 vdd vdd nc0 sky130_fd_sc_hd__inv_1
xl1 code1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_1
xl2 code2 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_1
xl3 code3 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_1
xl4 code4 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_1
xl5 code5 0 0 vdd vdd nc5 sky130_fd_sc_hd__inv_1
xl6 code6 0 0 vdd vdd nc6 sky130_fd_sc_hd__inv_1
xl7 code7 0 0 vdd vdd nc7 sky130_fd_sc_hd__inv_1
xlv valid 0 0 vdd vdd ncv sky130_fd_sc_hd__inv_1

.save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(vd) v(vrefp) v(vrefn) v(vdd) v(vrp_src) v(vrn_src) i(vsup) i(vrp) i(vrn)
+ v(xadc.dhi) v(xadc.dlo) v(xadc.xcore.outp) v(xadc.xcore.outn)

.control
set num_threads=1
* XSPICE would cut trtol to 1 for the logic's A device; 3 halves the run and keeps every level's
* static error within 0.075 LSB of trtol = 1. The 2 ns print step, which also caps the time step,
* saves a quarter of the time points, all between the clock edges, and keeps every level within
* 0.075 LSB of a 0.5 ns step (failure note "The converter's time step").
* The direct operating point never converges, and gmin stepping starts again from zero, so the
* hundred direct iterations are skipped.
set xtrtol=3
option klu noopiter
tran 2n 7700n
let residue = v(xadc.xcore.outp) - v(xadc.xcore.outn)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vd) v(vdd) v(vrp_src) v(vrn_src) i(vsup) i(vrp) i(vrn) v(vrefp) v(vrefn) v(xadc.dhi) v(xadc.dlo) residue
rusage time
.endc
.end
