* adc8 residue stage: flip-around mdac around the two-stage ota

.subckt residue vdd vss thp thn sbp sbn outp outn refp refn vcmi vocm pb nb cmfb1 cmfb2
+ trim0 trim1 trim2 trim3 trim4
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst

* The p-side sum node is the inverting input of outp, so the ota inputs cross here.
xota vdd vss sumn sump outp outn vocm pb nb cmfb1 cmfb2 trim0 trim1 trim2 trim3 trim4 ota

xmdac vdd vss thp thn outp outn sump sumn refp refn vcmi sbp sbn
+ a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst mdac

.ends residue
