v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -240 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -500 -220 0 0 {name=p5 lab=thp}
C {devices/ipin.sym} -500 -200 0 0 {name=p6 lab=thn}
C {devices/ipin.sym} -500 -180 0 0 {name=p7 lab=clk}
C {devices/opin.sym} -500 -160 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -500 -140 0 0 {name=p9 lab=outn}
T {STROBE} -300 -380 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} -240 -300 0 0 {name=xclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -280 -300 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -200 -300 0 1 {name=l2 sig_type=std_logic lab=clkb}
T {tails and four reset gates} -280 -270 0 0 0.2 0.2 {}
T {TAILS} 0 -380 0 0 0.4 0.4 {}
T {Narrow, long tails stay near saturation, so the source nodes jump less at the strobe (less kickback) and each pair} 0 -350 0 0 0.2 0.2 {}
T {keeps its current when the bus common mode differs from the tap common mode.} 0 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MT1
L=1
W=1.5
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
C {devices/lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l4 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {1.5/1 sets speed against kickback} 60 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MT2
L=1
W=1.5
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
C {devices/lab_pin.sym} 320 -250 0 1 {name=l7 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l8 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {same as MT1} 360 -305 0 0 0.2 0.2 {}
T {INPUT PAIRS} 0 -200 0 0 0.4 0.4 {}
T {xp collects inn and thp, xn collects inp and thn, so latp wins when inp - inn > thp - thn.} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
L=0.5
W=4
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {4/0.5, area for offset} 60 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M2
L=0.5
W=4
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
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=sig_tail}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matched to M1} 260 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M3
L=0.5
W=4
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {equal to the signal pair} 460 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M4
L=0.5
W=4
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
C {devices/lab_pin.sym} 620 -70 0 1 {name=l23 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l24 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 sig_type=std_logic lab=th_tail}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {matched to M3} 660 -125 0 0 0.2 0.2 {}
T {LATCH} 0 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l27 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -20 60 0 0 {name=l28 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 60 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {minimum length for regeneration} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=M6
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l31 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 180 60 0 0 {name=l32 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 60 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {matched to M5} 260 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M7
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 380 60 0 0 {name=l36 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 420 90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l38 sig_type=std_logic lab=vss}
T {pulls the loser low} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 580 60 0 0 {name=l40 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 620 90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {matched to M7} 660 35 0 0 0.2 0.2 {}
T {RESET} 0 140 0 0 0.4 0.4 {}
T {All four nodes are discharged while clk is low.} 0 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MR1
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l43 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 230 0 0 {name=l44 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l46 sig_type=std_logic lab=vss}
T {small, 31 ns to reset} 60 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 230 0 0 {name=MR2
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
C {devices/lab_pin.sym} 220 200 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 230 0 0 {name=l48 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 260 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 230 0 0 {name=MR3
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
C {devices/lab_pin.sym} 420 200 0 1 {name=l51 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 380 230 0 0 {name=l52 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 420 260 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 230 0 0 {name=MR4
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
C {devices/lab_pin.sym} 620 200 0 1 {name=l55 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 580 230 0 0 {name=l56 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 260 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 230 0 1 {name=l58 sig_type=std_logic lab=vss}
T {OUTPUT LATCH} 0 310 0 0 0.4 0.4 {}
T {Inverters isolate the latch nodes from the NAND latch, whose input load depends on its state and would} 0 335 0 0 0.2 0.2 {}
T {otherwise favour the last decision. Both latch nodes rest low, so the NAND latch holds between strobes.} 0 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 40 420 0 0 {name=xbufp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 420 0 0 {name=l59 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 80 420 0 1 {name=l60 sig_type=std_logic lab=setp_b}
T {equal load on both latch nodes} 0 450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 40 520 0 0 {name=xbufn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 520 0 0 {name=l61 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 80 520 0 1 {name=l62 sig_type=std_logic lab=setn_b}
C {sky130_stdcells/nand2_1.sym} 300 420 0 0 {name=xsetp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 400 0 0 {name=l63 sig_type=std_logic lab=setp_b}
C {devices/lab_pin.sym} 240 440 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 420 0 1 {name=l65 sig_type=std_logic lab=outp}
C {sky130_stdcells/nand2_1.sym} 300 520 0 0 {name=xsetn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 500 0 0 {name=l66 sig_type=std_logic lab=setn_b}
C {devices/lab_pin.sym} 240 540 0 0 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 520 0 1 {name=l68 sig_type=std_logic lab=outn}
