* adc8 residue stage: flip-around mdac around the two-stage ota

.subckt residue vdd vss thp thn sbp sbn outp outn refp refn vcmi vocm pb nb cmfb1 cmfb2
+ trim0 trim1 trim2 trim3 trim4
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr

* The p-side sum node is the inverting input of outp, so the ota inputs cross here.
xota vdd vss sumn sump outp outn vocm pb nb cmfb1 cmfb2 trim0 trim1 trim2 trim3 trim4 clr rst ota

xmdac vdd vss thp thn outp outn sump sumn refp refn vcmi sbp sbn
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr mdac

xwires vss sbp sbn outp outn sump sumn residue_wires

.ends residue

* WIRE LOAD ESTIMATES
* Routes between the drawn ota and mdac and from the mdac to the comparators. Benches that wire
* the ota and mdac by hand use this subcircuit too, so each estimate stands here once.
.subckt residue_wires vss sbp sbn outp outn sump sumn
cwsbp sbp vss 15f
cwsbn sbn vss 15f
cwop outp vss 10f
cwon outn vss 10f
cwsp sump vss 5f
cwsn sumn vss 5f
.ends residue_wires
