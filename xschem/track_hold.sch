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
C {devices/opin.sym} -700 -320 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -700 -300 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -700 -280 0 0 {name=p7 lab=track}
C {devices/ipin.sym} -700 -260 0 0 {name=p8 lab=trackb}
C {devices/ipin.sym} -700 -240 0 0 {name=p9 lab=nb}
T {SINK BIAS} -500 -480 0 0 0.4 0.4 {}
T {The nb unit is copied into a wider, longer local mirror, so the sinks keep saturation with the output} -500 -450 0 0 0.2 0.2 {}
T {at 0.23 V and their output conductance costs about 0.15 percent of gain.} -500 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MU
L=2
W=4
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
C {devices/lab_pin.sym} -480 -330 0 1 {name=l1 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {one 10 uA unit from nb} -440 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -380 0 0 {name=MPD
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l5 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l6 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode} -440 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -380 0 0 {name=MPM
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l9 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {10 uA to the local diode} -240 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MND
L=8
W=32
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
C {devices/lab_pin.sym} -280 -330 0 1 {name=l13 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l14 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half the current density of nb} -240 -325 0 0 0.2 0.2 {}
T {POSITIVE SIDE} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 0 {name=MSP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l17 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l18 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l20 sig_type=std_logic lab=vss}
T {low Vt, so the gate conducts at 1.25 V input} 60 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MPP
L=0.35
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
C {devices/lab_pin.sym} 220 -350 0 1 {name=l21 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l22 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum length, charge comparable to MS} 260 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -260 0 0 {name=MSDP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l25 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l26 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half-size dummy} 60 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=MPDP
L=0.35
W=2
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l29 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l30 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l31 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {half-size dummy} 260 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=CHP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l33 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.5 pF, kT/C} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -140 0 0 {name=MBP
L=0.5
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l36 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l37 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l38 sig_type=std_logic lab=vss}
T {native, drives the follower drain about 0.6 V above its output} 260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -20 0 0 {name=MFP
L=1
W=160
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l39 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l40 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 220 10 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l42 sig_type=std_logic lab=outp}
T {body on source (deep n-well), weak inversion, sets about 0.5 V output} 260 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MKP
L=8
W=160
nf=5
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l44 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 220 130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {50 uA, five local units} 260 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 100 0 0 {name=CDWP m=1 value=130f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 70 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 130 0 0 {name=l48 sig_type=std_logic lab=outp}
T {follower p-well to deep n-well, 24 x 17 um at 1.2 V reverse bias} 490 90 0 0 0.2 0.2 {}
T {NEGATIVE SIDE} 700 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -380 0 0 {name=MSN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l49 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l50 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l51 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as on the positive side} 760 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -380 0 0 {name=MPN
L=0.35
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l53 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l54 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l55 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as on the positive side} 960 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -260 0 0 {name=MSDN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l57 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l58 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l59 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as on the positive side} 760 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -260 0 0 {name=MPDN
L=0.35
W=2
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l61 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l62 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l63 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as on the positive side} 960 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -140 0 0 {name=CHN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l65 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l66 sig_type=std_logic lab=vss}
T {as on the positive side} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 -140 0 0 {name=MBN
L=0.5
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l68 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l69 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l70 sig_type=std_logic lab=vss}
T {as on the positive side} 960 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -20 0 0 {name=MFN
L=1
W=160
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l71 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l72 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 920 10 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l74 sig_type=std_logic lab=outn}
T {as on the positive side} 960 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MKN
L=8
W=160
nf=5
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 100 0 0 {name=l76 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 920 130 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l78 sig_type=std_logic lab=vss}
T {as on the positive side} 960 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1150 100 0 0 {name=CDWN m=1 value=130f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1150 70 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 130 0 0 {name=l80 sig_type=std_logic lab=outn}
T {follower p-well to deep n-well, 24 x 17 um at 1.2 V reverse bias} 1190 90 0 0 0.2 0.2 {}
T {The native bootstrap keeps the follower drain-source voltage nearly constant, because the follower} 0 200 0 0 0.2 0.2 {}
T {output conductance would otherwise cost about 1 percent of gain.} 0 215 0 0 0.2 0.2 {}
