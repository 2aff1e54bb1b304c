v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=vocm}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=pb}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=nb}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=cmfb1}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=cmfb2}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=trim0}
C {devices/ipin.sym} -500 480 0 0 {name=p13 lab=trim1}
C {devices/ipin.sym} -500 520 0 0 {name=p14 lab=trim2}
C {devices/ipin.sym} -500 560 0 0 {name=p15 lab=trim3}
C {devices/ipin.sym} -500 600 0 0 {name=p16 lab=trim4}
T {FIRST STAGE} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mtail L=2 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6 pb units, 60 uA tail} 240 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=Minp L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 300 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 300 0 1 {name=l8 sig_type=std_logic lab=tail}
T {12 um2 of gate for offset, lvt for headroom} 40 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=Minn L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l9 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 300 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 270 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 300 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matches the other half} 440 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=Mloadp L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 600 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3 nb units, half the tail} 40 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Mloadn L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 600 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches the other load} 440 645 0 0 0.18 0.18 {}
T {If the inputs rise out of range the pair cuts off and the tail node goes to vdd.} -40 760 0 0 0.18 0.18 {}
T {These followers then lift xp and xn so the outputs come back. They are off in normal use.} -40 785 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 900 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 930 0 1 {name=l23 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 120 900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {10 um lifts xp past its load at ss} 40 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 930 0 1 {name=l27 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 520 900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches the other follower} 440 945 0 0 0.18 0.18 {}
T {SECOND STAGE} 880 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Msrcp L=2 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 pb units, 100 uA} 940 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Msrcn L=2 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches the other side} 1340 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mcsp L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l38 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {gm2 near 1.3 mS, L=1 for gain} 940 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mcsn L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l42 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches the other side} 1340 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 sig_type=std_logic lab=zp}
T {Miller cap, GBW near 100 MHz at ss_hot} 940 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R1 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l47 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l48 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {4.5 kohm puts the zero above crossover} 1140 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l50 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l51 sig_type=std_logic lab=zn}
T {Miller cap} 1340 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R2 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l52 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {matches the other resistor} 1540 345 0 0 0.18 0.18 {}
T {COMMON-MODE FEEDBACK} 1880 -120 0 0 0.3 0.3 {}
T {Sense and refresh capacitors drive cms to the output common mode. The pair compares cms with vocm} 1880 -90 0 0 0.18 0.18 {}
T {and both sides act on xp and xn. Hold cmfb1 high in .op, .ac and .noise runs.} 1880 -65 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M3 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l55 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l56 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {4 pb units for CMFB gain} 2140 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M4 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l59 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l60 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l61 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l62 sig_type=std_logic lab=ctail}
T {twice one vocm device} 1940 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l63 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l64 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sense-side diode, half to each side} 1940 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l67 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l68 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {takes half from xp} 2240 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l71 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l72 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {takes half from xn} 2540 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=M8 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l75 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l76 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l77 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l78 sig_type=std_logic lab=ctail}
T {feeds xp, 10 uA nominal} 2340 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 300 0 0 {name=M9 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l79 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l80 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l81 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l82 sig_type=std_logic lab=ctail}
T {feeds xn, 10 uA nominal} 2640 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 600 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 570 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l84 sig_type=std_logic lab=cms}
T {100 fF, well above cms parasitics} 2840 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 600 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 570 0 0 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3100 630 0 0 {name=l86 sig_type=std_logic lab=cms}
T {100 fF, well above cms parasitics} 3040 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l87 sig_type=std_logic lab=r1p}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l88 sig_type=std_logic lab=r2p}
T {refresh, half the sense cap} 1940 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l90 sig_type=std_logic lab=cmfb1}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l91 sig_type=std_logic lab=r1p}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {0.5 um, little charge on cms} 2140 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 900 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 870 0 1 {name=l93 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 2430 900 0 0 {name=l94 sig_type=std_logic lab=cmfb1}
C {devices/lab_pin.sym} 2470 930 0 1 {name=l95 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2470 900 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.5 um, little charge on cms} 2390 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1150 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l97 sig_type=std_logic lab=r1p}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l98 sig_type=std_logic lab=cmfb2}
C {devices/lab_pin.sym} 2220 1180 0 1 {name=l99 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l100 sig_type=std_logic lab=vss}
T {0.5 um, empties it on cmfb2} 2140 1195 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1000 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 970 0 0 {name=l101 sig_type=std_logic lab=r1n}
C {devices/lab_pin.sym} 2900 1030 0 0 {name=l102 sig_type=std_logic lab=r2n}
T {refresh, half the sense cap} 2840 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 900 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l104 sig_type=std_logic lab=cmfb1}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l105 sig_type=std_logic lab=r1n}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l106 sig_type=std_logic lab=vss}
T {0.5 um, little charge on cms} 3040 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 900 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 870 0 1 {name=l107 sig_type=std_logic lab=r2n}
C {devices/lab_pin.sym} 3330 900 0 0 {name=l108 sig_type=std_logic lab=cmfb1}
C {devices/lab_pin.sym} 3370 930 0 1 {name=l109 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 3370 900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {0.5 um, little charge on cms} 3290 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1150 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1120 0 1 {name=l111 sig_type=std_logic lab=r1n}
C {devices/lab_pin.sym} 3080 1150 0 0 {name=l112 sig_type=std_logic lab=cmfb2}
C {devices/lab_pin.sym} 3120 1180 0 1 {name=l113 sig_type=std_logic lab=r2n}
C {devices/lab_pin.sym} 3120 1150 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.5 um, empties it on cmfb2} 3040 1195 0 0 0.18 0.18 {}
T {Long lvt devices of 5 Mohm or more from each output to cms give cms a DC point.} 1980 1320 0 0 0.18 0.18 {}
T {The refresh capacitors set the same point when clocked and dominate it.} 1980 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l115 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l118 sig_type=std_logic lab=outp}
T {0.42/20, 5 Mohm or more} 1940 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1500 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1530 0 1 {name=l119 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l121 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l122 sig_type=std_logic lab=outn}
T {0.42/20, 5 Mohm or more} 2240 1545 0 0 0.18 0.18 {}
T {TRIM REFERENCE} 3280 -120 0 0 0.3 0.3 {}
T {vocm across the resistor string gives the trim current, so the step tracks gm1 against R.} 3280 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M18 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l123 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l124 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {one pb unit} 3440 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 300 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 330 0 1 {name=l127 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 3330 300 0 0 {name=l128 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 3370 270 0 1 {name=l129 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3370 300 0 1 {name=l130 sig_type=std_logic lab=vtail}
T {4/1 lvt, headroom at 0.5 V} 3290 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 300 0 0 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l131 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l132 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 3720 270 0 1 {name=l133 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l134 sig_type=std_logic lab=vtail}
T {matches the feedback side} 3640 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 600 0 0 {name=M21 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 570 0 1 {name=l135 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 3330 600 0 0 {name=l136 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 3370 630 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 600 0 1 {name=l138 sig_type=std_logic lab=vss}
T {2/2 mirror load} 3290 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=M22 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l139 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l140 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l142 sig_type=std_logic lab=vss}
T {2/2 mirror load} 3640 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 600 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3950 570 0 0 {name=l143 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 3950 630 0 0 {name=l144 sig_type=std_logic lab=vss}
T {50 fF dominant pole} 3890 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 300 0 0 {name=M23 L=4 W=44 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l145 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l146 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 300 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {44 fingers of the unit, hvt keeps vg low} 4140 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4500 300 0 0 {name=R3 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 270 0 0 {name=l149 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l150 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l151 sig_type=std_logic lab=vss}
T {bias unit} 4440 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4500 500 0 0 {name=R4 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 470 0 0 {name=l152 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 4500 530 0 0 {name=l153 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 4480 500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {bias unit} 4440 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4500 700 0 0 {name=R5 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 670 0 0 {name=l155 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 4500 730 0 0 {name=l156 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 4480 700 0 0 {name=l157 sig_type=std_logic lab=vss}
T {bias unit} 4440 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4500 900 0 0 {name=R6 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 870 0 0 {name=l158 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 4500 930 0 0 {name=l159 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 4480 900 0 0 {name=l160 sig_type=std_logic lab=vss}
T {bias unit} 4440 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4500 1100 0 0 {name=R7 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 1070 0 0 {name=l161 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 4500 1130 0 0 {name=l162 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 4480 1100 0 0 {name=l163 sig_type=std_logic lab=vss}
T {bias unit} 4440 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4720 300 0 0 {name=R8 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4720 270 0 0 {name=l164 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 4720 330 0 0 {name=l165 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 4700 300 0 0 {name=l166 sig_type=std_logic lab=vss}
T {bias unit} 4660 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4720 500 0 0 {name=R9 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4720 470 0 0 {name=l167 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 4720 530 0 0 {name=l168 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 4700 500 0 0 {name=l169 sig_type=std_logic lab=vss}
T {bias unit} 4660 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4720 700 0 0 {name=R10 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4720 670 0 0 {name=l170 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 4720 730 0 0 {name=l171 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 4700 700 0 0 {name=l172 sig_type=std_logic lab=vss}
T {bias unit} 4660 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4720 900 0 0 {name=R11 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4720 870 0 0 {name=l173 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 4720 930 0 0 {name=l174 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 4700 900 0 0 {name=l175 sig_type=std_logic lab=vss}
T {bias unit} 4660 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4720 1100 0 0 {name=R12 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4720 1070 0 0 {name=l176 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 4720 1130 0 0 {name=l177 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 4700 1100 0 0 {name=l178 sig_type=std_logic lab=vss}
T {bias unit} 4660 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4940 300 0 0 {name=R13 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4940 270 0 0 {name=l179 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 4940 330 0 0 {name=l180 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 4920 300 0 0 {name=l181 sig_type=std_logic lab=vss}
T {bias unit} 4880 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4940 500 0 0 {name=R14 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4940 470 0 0 {name=l182 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 4940 530 0 0 {name=l183 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 4920 500 0 0 {name=l184 sig_type=std_logic lab=vss}
T {bias unit} 4880 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4940 700 0 0 {name=R15 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4940 670 0 0 {name=l185 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 4940 730 0 0 {name=l186 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 4920 700 0 0 {name=l187 sig_type=std_logic lab=vss}
T {bias unit} 4880 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4940 900 0 0 {name=R16 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4940 870 0 0 {name=l188 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 4940 930 0 0 {name=l189 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 4920 900 0 0 {name=l190 sig_type=std_logic lab=vss}
T {bias unit} 4880 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4940 1100 0 0 {name=R17 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4940 1070 0 0 {name=l191 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 4940 1130 0 0 {name=l192 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 4920 1100 0 0 {name=l193 sig_type=std_logic lab=vss}
T {bias unit} 4880 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5160 300 0 0 {name=R18 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 270 0 0 {name=l194 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 5160 330 0 0 {name=l195 sig_type=std_logic lab=rt16}
C {devices/lab_pin.sym} 5140 300 0 0 {name=l196 sig_type=std_logic lab=vss}
T {bias unit} 5100 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5160 500 0 0 {name=R19 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 470 0 0 {name=l197 sig_type=std_logic lab=rt16}
C {devices/lab_pin.sym} 5160 530 0 0 {name=l198 sig_type=std_logic lab=rt17}
C {devices/lab_pin.sym} 5140 500 0 0 {name=l199 sig_type=std_logic lab=vss}
T {bias unit} 5100 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5160 700 0 0 {name=R20 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 670 0 0 {name=l200 sig_type=std_logic lab=rt17}
C {devices/lab_pin.sym} 5160 730 0 0 {name=l201 sig_type=std_logic lab=rt18}
C {devices/lab_pin.sym} 5140 700 0 0 {name=l202 sig_type=std_logic lab=vss}
T {bias unit} 5100 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5160 900 0 0 {name=R21 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 870 0 0 {name=l203 sig_type=std_logic lab=rt18}
C {devices/lab_pin.sym} 5160 930 0 0 {name=l204 sig_type=std_logic lab=rt19}
C {devices/lab_pin.sym} 5140 900 0 0 {name=l205 sig_type=std_logic lab=vss}
T {bias unit} 5100 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5160 1100 0 0 {name=R22 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 1070 0 0 {name=l206 sig_type=std_logic lab=rt19}
C {devices/lab_pin.sym} 5160 1130 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5140 1100 0 0 {name=l208 sig_type=std_logic lab=vss}
T {bias unit} 5100 1145 0 0 0.18 0.18 {}
T {20 segments, ten times the bias resistor} 4480 1320 0 0 0.18 0.18 {}
T {TRIM DAC} 3280 1380 0 0 0.3 0.3 {}
T {trim4 high steers into xn, which adds to inp - inn} 3280 1410 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 3400 1600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 1600 0 0 {name=l209 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3440 1600 0 1 {name=l210 sig_type=std_logic lab=polb}
T {kit gate, static} 3340 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 1800 0 0 {name=M24 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1830 0 1 {name=l211 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l212 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 3620 1770 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 1800 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {1 unit} 3540 1845 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 3400 2100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3340 2080 0 0 {name=l215 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3340 2120 0 0 {name=l216 sig_type=std_logic lab=polb}
C {devices/lab_pin.sym} 3460 2100 0 1 {name=l217 sig_type=std_logic lab=ep0}
T {kit gate, enables xp} 3340 2145 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 3400 2300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3340 2280 0 0 {name=l218 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3340 2320 0 0 {name=l219 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3460 2300 0 1 {name=l220 sig_type=std_logic lab=en0}
T {kit gate, enables xn} 3340 2345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3650 2100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3670 2070 0 1 {name=l221 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 3630 2100 0 0 {name=l222 sig_type=std_logic lab=ep0}
C {devices/lab_pin.sym} 3670 2130 0 1 {name=l223 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 3670 2100 0 1 {name=l224 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 3590 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 2100 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3870 2070 0 1 {name=l225 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 3830 2100 0 0 {name=l226 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 3870 2130 0 1 {name=l227 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 3870 2100 0 1 {name=l228 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 3790 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 1800 0 0 {name=M27 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 1830 0 1 {name=l229 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l230 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4220 1770 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 1800 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {2 units} 4140 1845 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 4000 2100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3940 2080 0 0 {name=l233 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3940 2120 0 0 {name=l234 sig_type=std_logic lab=polb}
C {devices/lab_pin.sym} 4060 2100 0 1 {name=l235 sig_type=std_logic lab=ep1}
T {kit gate, enables xp} 3940 2145 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 4000 2300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3940 2280 0 0 {name=l236 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3940 2320 0 0 {name=l237 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 4060 2300 0 1 {name=l238 sig_type=std_logic lab=en1}
T {kit gate, enables xn} 3940 2345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4250 2100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 2070 0 1 {name=l239 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 4230 2100 0 0 {name=l240 sig_type=std_logic lab=ep1}
C {devices/lab_pin.sym} 4270 2130 0 1 {name=l241 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4270 2100 0 1 {name=l242 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 4190 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4450 2100 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4470 2070 0 1 {name=l243 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 4430 2100 0 0 {name=l244 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 4470 2130 0 1 {name=l245 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 4470 2100 0 1 {name=l246 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 4390 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4800 1800 0 0 {name=M30 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1830 0 1 {name=l247 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 4780 1800 0 0 {name=l248 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4820 1770 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 1800 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {4 units} 4740 1845 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 4600 2100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4540 2080 0 0 {name=l251 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4540 2120 0 0 {name=l252 sig_type=std_logic lab=polb}
C {devices/lab_pin.sym} 4660 2100 0 1 {name=l253 sig_type=std_logic lab=ep2}
T {kit gate, enables xp} 4540 2145 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 4600 2300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4540 2280 0 0 {name=l254 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4540 2320 0 0 {name=l255 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 4660 2300 0 1 {name=l256 sig_type=std_logic lab=en2}
T {kit gate, enables xn} 4540 2345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4850 2100 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4870 2070 0 1 {name=l257 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 4830 2100 0 0 {name=l258 sig_type=std_logic lab=ep2}
C {devices/lab_pin.sym} 4870 2130 0 1 {name=l259 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4870 2100 0 1 {name=l260 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 4790 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5050 2100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5070 2070 0 1 {name=l261 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 5030 2100 0 0 {name=l262 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 5070 2130 0 1 {name=l263 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 5070 2100 0 1 {name=l264 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 4990 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 1800 0 0 {name=M33 L=4 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 1830 0 1 {name=l265 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 5380 1800 0 0 {name=l266 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 5420 1770 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 1800 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {8 units} 5340 1845 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 5200 2100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5140 2080 0 0 {name=l269 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5140 2120 0 0 {name=l270 sig_type=std_logic lab=polb}
C {devices/lab_pin.sym} 5260 2100 0 1 {name=l271 sig_type=std_logic lab=ep3}
T {kit gate, enables xp} 5140 2145 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 5200 2300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5140 2280 0 0 {name=l272 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5140 2320 0 0 {name=l273 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 5260 2300 0 1 {name=l274 sig_type=std_logic lab=en3}
T {kit gate, enables xn} 5140 2345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5450 2100 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5470 2070 0 1 {name=l275 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 5430 2100 0 0 {name=l276 sig_type=std_logic lab=ep3}
C {devices/lab_pin.sym} 5470 2130 0 1 {name=l277 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 5470 2100 0 1 {name=l278 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 5390 2145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5650 2100 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5670 2070 0 1 {name=l279 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 5630 2100 0 0 {name=l280 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 5670 2130 0 1 {name=l281 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 5670 2100 0 1 {name=l282 sig_type=std_logic lab=vss}
T {minimum, carries under 2 uA} 5590 2145 0 0 0.18 0.18 {}
