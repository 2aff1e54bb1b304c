v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=thp}
C {devices/ipin.sym} -700 -300 0 0 {name=p6 lab=thn}
C {devices/ipin.sym} -700 -280 0 0 {name=p7 lab=clk}
C {devices/opin.sym} -700 -260 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -700 -240 0 0 {name=p9 lab=outn}
T {PREAMPLIFIER BIAS} -500 -480 0 0 0.4 0.4 {}
T {Set by a poly resistor, so the drop across the loads tracks over process and temperature.} -500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -380 0 0 {name=MB
L=12
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, about 2 uA, long for tail matching} -440 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 -250 0 0 {name=RB W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -280 0 0 {name=l5 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -480 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l7 sig_type=std_logic lab=vss}
T {400 kohm} -440 -260 0 0 0.2 0.2 {}
T {PREAMPLIFIER} -100 -480 0 0 0.4 0.4 {}
T {The signal and threshold pairs sum into the loads, so pa - pb follows (inp - inn) - (thp - thn).} -100 -450 0 0 0.2 0.2 {}
T {The pairs never leave saturation, so the bus sees almost no kick from the latch. The pairs must stay linear} -100 -435 0 0 0.2 0.2 {}
T {over the 125 mV threshold, so they run in strong inversion and the gain is only about 1.7.} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -380 0 0 {name=MT1
L=12
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l8 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l9 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -80 -410 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -380 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {twice MB, 120 um2 because tail mismatch tilts the threshold} -40 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 0 {name=MT2
L=12
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l12 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l13 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {matched to MT1} 360 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -260 0 0 {name=M1
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l16 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l18 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {16 um2, sets most of the offset} -40 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=M2
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l20 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l22 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {matched to M1} 160 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=M3
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l24 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l25 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l26 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {equal to the signal pair} 360 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -260 0 0 {name=M4
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l28 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l29 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l30 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {matched to M3} 560 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=RLA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l32 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l34 sig_type=std_logic lab=vss}
T {100 kohm, about 0.4 V drop, 5 ns with its load} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -140 0 0 {name=RLB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l37 sig_type=std_logic lab=vss}
T {matched to RLA} 340 -150 0 0 0.2 0.2 {}
T {STROBE} 800 -480 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} 860 -400 0 0 {name=xclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 820 -400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l39 sig_type=std_logic lab=clkb}
T {tail and four reset gates} 820 -370 0 0 0.2 0.2 {}
T {LATCH} -100 -40 0 0 0.4 0.4 {}
T {xp collects the pb side, so latp wins when pa is above pb.} -100 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 60 0 0 {name=MT3
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 90 0 1 {name=l40 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} -120 60 0 0 {name=l41 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -80 30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 60 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {sets the regeneration start} -40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=M5
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 90 0 1 {name=l44 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 60 0 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l46 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 120 60 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {6 um2, offset divided by the preamplifier gain} 160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 0 {name=M6
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l48 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 60 0 0 {name=l49 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 420 30 0 1 {name=l50 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 420 60 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {matched to M5} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 180 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 210 0 1 {name=l52 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -120 180 0 0 {name=l53 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} -80 150 0 1 {name=l54 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -80 180 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {minimum length for regeneration} -40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 180 0 0 {name=M8
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 210 0 1 {name=l56 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 80 180 0 0 {name=l57 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 120 150 0 1 {name=l58 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 120 180 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {matched to M7} 160 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 150 0 1 {name=l60 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 280 180 0 0 {name=l61 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 320 210 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l63 sig_type=std_logic lab=vss}
T {pulls the losing side low} 360 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 150 0 1 {name=l64 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 480 180 0 0 {name=l65 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 520 210 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 180 0 1 {name=l67 sig_type=std_logic lab=vss}
T {matched to M9} 560 155 0 0 0.2 0.2 {}
T {RESET} -100 260 0 0 0.4 0.4 {}
T {All four nodes are discharged while clk is low.} -100 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 350 0 0 {name=MR1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 320 0 1 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -120 350 0 0 {name=l69 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -80 380 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 350 0 1 {name=l71 sig_type=std_logic lab=vss}
T {small, 31 ns to reset} -40 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MR2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 320 0 1 {name=l72 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 80 350 0 0 {name=l73 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 380 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 350 0 1 {name=l75 sig_type=std_logic lab=vss}
T {as MR1} 160 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MR3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 320 0 1 {name=l76 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 280 350 0 0 {name=l77 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 380 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 350 0 1 {name=l79 sig_type=std_logic lab=vss}
T {as MR1} 360 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MR4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 320 0 1 {name=l80 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 480 350 0 0 {name=l81 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 520 380 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 350 0 1 {name=l83 sig_type=std_logic lab=vss}
T {as MR1} 560 325 0 0 0.2 0.2 {}
T {OUTPUT LATCH} -100 430 0 0 0.4 0.4 {}
T {Inverters isolate the latch nodes from the NAND latch, whose input load depends on its state and would} -100 455 0 0 0.2 0.2 {}
T {otherwise favour the last decision. Both latch nodes rest low, so the NAND latch holds between strobes.} -100 470 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -60 540 0 0 {name=xbufp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -100 540 0 0 {name=l84 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -20 540 0 1 {name=l85 sig_type=std_logic lab=setp_b}
T {equal load on both latch nodes} -100 570 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -60 640 0 0 {name=xbufn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -100 640 0 0 {name=l86 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} -20 640 0 1 {name=l87 sig_type=std_logic lab=setn_b}
T {as xbufp} -100 670 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 540 0 0 {name=xsetp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 520 0 0 {name=l88 sig_type=std_logic lab=setp_b}
C {devices/lab_pin.sym} 140 560 0 0 {name=l89 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 260 540 0 1 {name=l90 sig_type=std_logic lab=outp}
T {drives one flip-flop input} 160 570 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 640 0 0 {name=xsetn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 620 0 0 {name=l91 sig_type=std_logic lab=setn_b}
C {devices/lab_pin.sym} 140 660 0 0 {name=l92 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 260 640 0 1 {name=l93 sig_type=std_logic lab=outn}
T {as xsetp} 160 670 0 0 0.2 0.2 {}
