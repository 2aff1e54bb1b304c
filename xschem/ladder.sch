v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=refp}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=refn}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=t3}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=t4}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=t5}
T {STRING} -200 -380 0 0 0.4 0.4 {}
T {Eight equal segments, 40 kohm in all, so the 10 ohm reference pins drop Vref by 0.05 percent.} -200 -345 0 0 0.22 0.22 {}
T {Resistor bodies sit on refn because the cell has no ground pin.} -200 -325 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} -120 -240 0 0 {name=R8 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l1 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l2 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l3 sig_type=std_logic lab=refn}
T {5 kohm, about 0.5 mV sigma on t5 - t3} -80 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 -150 0 0 {name=R7 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l5 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -140 -150 0 0 {name=l6 sig_type=std_logic lab=refn}
T {equal segment} -80 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 -60 0 0 {name=R6 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -90 0 0 {name=l7 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l8 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l9 sig_type=std_logic lab=refn}
T {equal segment} -80 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 30 0 0 {name=R5 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} -120 60 0 0 {name=l11 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -140 30 0 0 {name=l12 sig_type=std_logic lab=refn}
T {equal segment} -80 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 120 0 0 {name=R4 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 90 0 0 {name=l13 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -120 150 0 0 {name=l14 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -140 120 0 0 {name=l15 sig_type=std_logic lab=refn}
T {equal segment} -80 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 210 0 0 {name=R3 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 180 0 0 {name=l16 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -120 240 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -140 210 0 0 {name=l18 sig_type=std_logic lab=refn}
T {equal segment} -80 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 300 0 0 {name=R2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 270 0 0 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -120 330 0 0 {name=l20 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -140 300 0 0 {name=l21 sig_type=std_logic lab=refn}
T {equal segment} -80 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -120 390 0 0 {name=R1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 360 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -120 420 0 0 {name=l23 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -140 390 0 0 {name=l24 sig_type=std_logic lab=refn}
T {equal segment} -80 380 0 0 0.2 0.2 {}
T {DECOUPLING} 200 -380 0 0 0.4 0.4 {}
T {The taps see about 9.4 kohm, so 2 pF gives 19 ns. A strobe moves t5 - t3 by less than 0.2 mV.} 200 -345 0 0 0.22 0.22 {}
T {On t4 a first-pass pair step of 16 mV is down to about 3 mV at the sampling instant, and it is common mode.} 200 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -240 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l25 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l26 sig_type=std_logic lab=refn}
T {2 pF} 300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -240 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l27 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l28 sig_type=std_logic lab=refn}
T {2 pF, vcmi and vocm} 560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -240 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -270 0 0 {name=l29 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 780 -210 0 0 {name=l30 sig_type=std_logic lab=refn}
T {2 pF} 820 -250 0 0 0.2 0.2 {}
