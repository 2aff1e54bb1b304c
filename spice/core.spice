* adc8 analog core: every analog block and the phases cells

.include $ROOT/spice/residue.spice

.subckt core vdd vss inp inn vrefp vrefn clk rst_n trim0 trim1 trim2 trim3 trim4
+ pass1 parity last dhi dlo

xbias vdd vss pb nb bias
xladder vrefp vrefn t3 t4 t5 ladder
xth vdd vss inp inn thp thn track trackb nb track_hold

* t4 serves as both vocm and vcmi
xres vdd vss thp thn sbp sbn outp outn vrefp vrefn t4 t4 pb nb cmfb1 cmfb2
+ trim0 trim1 trim2 trim3 trim4
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr residue

* COMPARATORS
xchi vdd vss sbp sbn t5 t3 strobe chi chi_n comparator
xclo vdd vss sbp sbn t3 t5 strobe clo_p clo comparator

xph vdd vss clk rst_n pass1 parity last chi clo strobe track trackb
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst cmfb1 cmfb2
+ dhi dlo clr phases

xwires vss thp thn t3 t4 t5 strobe core_wires

.ends core

* WIRE LOAD ESTIMATES
* Routes from the track-and-hold to the mdac, from the ladder taps and of the strobe. The residue
* level holds the bus, output and sum-node routes.
.subckt core_wires vss thp thn t3 t4 t5 strobe
cwthp thp vss 10f
cwthn thn vss 10f
cwt3 t3 vss 10f
cwt5 t5 vss 10f
cwt4 t4 vss 20f
cwstb strobe vss 10f
.ends core_wires
