v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=pb}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=nb}
T {CONSTANT-GM CORE} -420 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pb reference diode, 10 uA} 200 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {copies pb into the nb diode} 1040 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K = 4 units of the nb device} -60 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 250 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 220 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 240 250 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 280 0 1 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 280 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 units of the nb device} 200 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 250 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 220 0 1 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 250 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 280 0 1 {name=l19 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 540 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {K = 4 units of the nb device} 460 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 250 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 760 250 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 800 280 0 1 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 800 250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K = 4 units of the nb device} 720 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nb reference diode, 10 uA} 1040 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 260 500 0 0 {name=R1 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l29 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 260 530 0 0 {name=l30 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 240 500 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sets 10 uA at tt, same segment as the trim resistor} 200 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 500 0 0 {name=R2 W=1 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 470 0 0 {name=l32 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {second segment} 460 545 0 0 0.18 0.18 {}
T {START-UP} 1380 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=M8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l35 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.4 uA} 1390 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 250 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 220 0 1 {name=l39 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1430 250 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1470 280 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 250 0 1 {name=l42 sig_type=std_logic lab=vss}
T {holds su low once nb is up} 1390 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 250 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l43 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l44 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l46 sig_type=std_logic lab=vss}
T {pulls pb down while su is high} 1690 295 0 0 0.18 0.18 {}
