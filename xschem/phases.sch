v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=rst_n}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=pass1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=parity}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=last}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=chi}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=clo}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=strobe}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=track}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=trackb}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=a_bot}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=a_top}
C {devices/opin.sym} -400 -20 0 0 {name=p15 lab=a_amp}
C {devices/opin.sym} -400 0 0 0 {name=p16 lab=a_rp}
C {devices/opin.sym} -400 20 0 0 {name=p17 lab=a_rn}
C {devices/opin.sym} -400 40 0 0 {name=p18 lab=a_rz}
C {devices/opin.sym} -400 60 0 0 {name=p19 lab=b_bot}
C {devices/opin.sym} -400 80 0 0 {name=p20 lab=b_top}
C {devices/opin.sym} -400 100 0 0 {name=p21 lab=b_amp}
C {devices/opin.sym} -400 120 0 0 {name=p22 lab=b_rp}
C {devices/opin.sym} -400 140 0 0 {name=p23 lab=b_rn}
C {devices/opin.sym} -400 160 0 0 {name=p24 lab=b_rz}
C {devices/opin.sym} -400 180 0 0 {name=p25 lab=s_th}
C {devices/opin.sym} -400 200 0 0 {name=p26 lab=s_ota}
C {devices/opin.sym} -400 220 0 0 {name=p27 lab=rst}
C {devices/opin.sym} -400 240 0 0 {name=p28 lab=cmfb1}
C {devices/opin.sym} -400 260 0 0 {name=p29 lab=cmfb2}
C {devices/opin.sym} -400 280 0 0 {name=p30 lab=dhi}
C {devices/opin.sym} -400 300 0 0 {name=p31 lab=dlo}
T {DELAY CHAIN} -60 -380 0 0 0.4 0.4 {}
T {About 0.46 ns a dlygate4sd3 stage at tt. The taps keep their order at every corner because they are one chain.} -60 -340 0 0 0.22 0.22 {}
C {sky130_stdcells/buf_2.sym} 0 -240 0 0 {name=xckb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -240 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 -240 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 -140 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -140 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 40 -140 0 1 {name=l4 sig_type=std_logic lab=ck05}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 -40 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -40 0 0 {name=l5 sig_type=std_logic lab=ck05}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l6 sig_type=std_logic lab=ck1}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 60 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 60 0 0 {name=l7 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 40 60 0 1 {name=l8 sig_type=std_logic lab=c3}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 160 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 160 0 0 {name=l9 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 40 160 0 1 {name=l10 sig_type=std_logic lab=c4}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 260 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 260 0 0 {name=l11 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 40 260 0 1 {name=l12 sig_type=std_logic lab=c5}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 360 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 360 0 0 {name=l13 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 40 360 0 1 {name=l14 sig_type=std_logic lab=c6}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 460 0 0 {name=xd7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 460 0 0 {name=l15 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 40 460 0 1 {name=l16 sig_type=std_logic lab=c7}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 560 0 0 {name=xd8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 560 0 0 {name=l17 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 40 560 0 1 {name=l18 sig_type=std_logic lab=c8}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 660 0 0 {name=xd9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 660 0 0 {name=l19 sig_type=std_logic lab=c8}
C {devices/lab_pin.sym} 40 660 0 1 {name=l20 sig_type=std_logic lab=c9}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 760 0 0 {name=xd9b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 760 0 0 {name=l21 sig_type=std_logic lab=c9}
C {devices/lab_pin.sym} 40 760 0 1 {name=l22 sig_type=std_logic lab=ck45}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 860 0 0 {name=xd10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 860 0 0 {name=l23 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 40 860 0 1 {name=l24 sig_type=std_logic lab=c10}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 960 0 0 {name=xd11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 960 0 0 {name=l25 sig_type=std_logic lab=c10}
C {devices/lab_pin.sym} 40 960 0 1 {name=l26 sig_type=std_logic lab=ck55}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 1060 0 0 {name=xd12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1060 0 0 {name=l27 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 40 1060 0 1 {name=l28 sig_type=std_logic lab=ck6}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 1160 0 0 {name=xd13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1160 0 0 {name=l28b sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 40 1160 0 1 {name=l28c sig_type=std_logic lab=c13}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 1260 0 0 {name=xd14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1260 0 0 {name=l28d sig_type=std_logic lab=c13}
C {devices/lab_pin.sym} 40 1260 0 1 {name=l28e sig_type=std_logic lab=ck7}
T {STROBE AND CMFB CLOCKS} 420 -380 0 0 0.4 0.4 {}
T {The strobe ends with the 6 ns tap, so the comparators reset as the new configuration closes and not in the middle of settling. cmfb1 runs from the 7 ns tap to the falling clock edge and cmfb2 from 0.5 ns after that edge to the 7 ns tap of it, so no CMFB switch moves near the sampling edge, the strobe or the configuration change.} 420 -340 0 0 0.22 0.22 {}
C {sky130_stdcells/and2b_1.sym} 480 -240 0 0 {name=xstw VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 -260 0 0 {name=l29 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l30 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l31 sig_type=std_logic lab=stw}
C {sky130_stdcells/buf_4.sym} 480 -140 0 0 {name=xstb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -140 0 0 {name=l32 sig_type=std_logic lab=stw}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l33 sig_type=std_logic lab=strobe}
C {sky130_stdcells/and2_1.sym} 480 -40 0 0 {name=xcm1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 -60 0 0 {name=l34 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l35 sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l36 sig_type=std_logic lab=cmfb1}
C {sky130_stdcells/nor3b_1.sym} 480 60 0 0 {name=xcm2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 20 0 0 {name=l37 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 60 0 0 {name=l38 sig_type=std_logic lab=ck05}
C {devices/lab_pin.sym} 420 100 0 0 {name=l38b sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 540 60 0 1 {name=l39 sig_type=std_logic lab=cmfb2}
C {sky130_stdcells/and2b_1.sym} 480 160 0 0 {name=xw0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 140 0 0 {name=l40 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 420 180 0 0 {name=l41 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 160 0 1 {name=l42 sig_type=std_logic lab=w0}
C {sky130_stdcells/and2b_1.sym} 480 260 0 0 {name=xw05 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 240 0 0 {name=l43 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 420 280 0 0 {name=l44 sig_type=std_logic lab=ck05}
C {devices/lab_pin.sym} 540 260 0 1 {name=l45 sig_type=std_logic lab=w05}
C {sky130_stdcells/and2b_1.sym} 480 360 0 0 {name=xw45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 340 0 0 {name=l46 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 420 380 0 0 {name=l47 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 540 360 0 1 {name=l48 sig_type=std_logic lab=w45}
T {CONFIGURATION REGISTER} 900 -380 0 0 0.4 0.4 {}
T {Registered at the 5.5 ns tap, so the old configuration holds the bus while the comparators decide. The switch windows close at the 6 ns tap, after clock to Q. The last flag resets high, as the sequencer does, so the first conversion after reset holds at its own clock edge.} 900 -340 0 0 0.22 0.22 {}
C {sky130_stdcells/dfrtp_1.sym} 960 -240 0 0 {name=xrp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 -260 0 0 {name=l49 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 870 -240 0 0 {name=l50 sig_type=std_logic lab=pass1}
C {devices/lab_pin.sym} 870 -220 0 0 {name=l51 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 -260 0 1 {name=l52 sig_type=std_logic lab=p1r}
C {sky130_stdcells/dfrtp_1.sym} 960 -140 0 0 {name=xrpar VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 -160 0 0 {name=l53 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 870 -140 0 0 {name=l54 sig_type=std_logic lab=parity}
C {devices/lab_pin.sym} 870 -120 0 0 {name=l55 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 -160 0 1 {name=l56 sig_type=std_logic lab=parr}
C {sky130_stdcells/dfstp_1.sym} 960 -40 0 0 {name=xrlast VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 -60 0 0 {name=l57 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 870 -40 0 0 {name=l58 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 870 -20 0 0 {name=l59 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 -60 0 1 {name=l60 sig_type=std_logic lab=lastr}
C {sky130_stdcells/dfrtp_1.sym} 960 60 0 0 {name=xrhi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 40 0 0 {name=l61 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 870 60 0 0 {name=l62 sig_type=std_logic lab=chi}
C {devices/lab_pin.sym} 870 80 0 0 {name=l63 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 40 0 1 {name=l64 sig_type=std_logic lab=dhir}
C {sky130_stdcells/dfrtp_1.sym} 960 160 0 0 {name=xrlo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 140 0 0 {name=l65 sig_type=std_logic lab=ck55}
C {devices/lab_pin.sym} 870 160 0 0 {name=l66 sig_type=std_logic lab=clo}
C {devices/lab_pin.sym} 870 180 0 0 {name=l67 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 140 0 1 {name=l68 sig_type=std_logic lab=dlor}
C {sky130_stdcells/dfrtp_1.sym} 960 260 0 0 {name=xrhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 870 240 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 870 260 0 0 {name=l70 sig_type=std_logic lab=lastr}
C {devices/lab_pin.sym} 870 280 0 0 {name=l71 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1050 240 0 1 {name=l72 sig_type=std_logic lab=holdr}
T {TRACK AND DECODE} 1380 -380 0 0 0.4 0.4 {}
T {The hold flop takes the sampling instant from the clock edge that starts pass 1. Tracking resumes only when pass 2 registers, after the bus switch opened.} 1380 -340 0 0 0.22 0.22 {}
C {sky130_stdcells/nor2_1.sym} 1440 -240 0 0 {name=xtrk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l73 sig_type=std_logic lab=holdr}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l74 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l75 sig_type=std_logic lab=track}
C {sky130_stdcells/or2_1.sym} 1440 -140 0 0 {name=xtrkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l76 sig_type=std_logic lab=holdr}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l77 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1500 -140 0 1 {name=l78 sig_type=std_logic lab=trackb}
C {sky130_stdcells/or2_1.sym} 1440 -40 0 0 {name=xasmp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l79 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l80 sig_type=std_logic lab=parr}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l81 sig_type=std_logic lab=asmp}
C {sky130_stdcells/nor2_1.sym} 1440 60 0 0 {name=xaamp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 40 0 0 {name=l82 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l83 sig_type=std_logic lab=parr}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l84 sig_type=std_logic lab=aampc}
C {sky130_stdcells/and2b_1.sym} 1440 160 0 0 {name=xbamp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 140 0 0 {name=l85 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l86 sig_type=std_logic lab=parr}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l87 sig_type=std_logic lab=bampc}
C {sky130_stdcells/and2b_1.sym} 1440 260 0 0 {name=xdp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 240 0 0 {name=l88 sig_type=std_logic lab=dlor}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l89 sig_type=std_logic lab=dhir}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l90 sig_type=std_logic lab=dp}
C {sky130_stdcells/and2b_1.sym} 1440 360 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 340 0 0 {name=l91 sig_type=std_logic lab=dhir}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l92 sig_type=std_logic lab=dlor}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l93 sig_type=std_logic lab=dn}
C {sky130_stdcells/xnor2_1.sym} 1440 460 0 0 {name=xdz VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1380 440 0 0 {name=l94 sig_type=std_logic lab=dhir}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l95 sig_type=std_logic lab=dlor}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l96 sig_type=std_logic lab=dz}
C {sky130_stdcells/buf_2.sym} 1440 560 0 0 {name=xohi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1400 560 0 0 {name=l97 sig_type=std_logic lab=dhir}
C {devices/lab_pin.sym} 1480 560 0 1 {name=l98 sig_type=std_logic lab=dhi}
C {sky130_stdcells/buf_2.sym} 1440 660 0 0 {name=xolo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1400 660 0 0 {name=l99 sig_type=std_logic lab=dlor}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l100 sig_type=std_logic lab=dlo}
T {SWITCH DRIVERS} 1860 -380 0 0 0.4 0.4 {}
C {sky130_stdcells/and2b_1.sym} 1920 -240 0 0 {name=xabot VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 -260 0 0 {name=l101 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1860 -220 0 0 {name=l102 sig_type=std_logic lab=asmp}
C {devices/lab_pin.sym} 1980 -240 0 1 {name=l103 sig_type=std_logic lab=a_bot}
C {sky130_stdcells/and2b_1.sym} 1920 -140 0 0 {name=xatop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 -160 0 0 {name=l104 sig_type=std_logic lab=w05}
C {devices/lab_pin.sym} 1860 -120 0 0 {name=l105 sig_type=std_logic lab=asmp}
C {devices/lab_pin.sym} 1980 -140 0 1 {name=l106 sig_type=std_logic lab=a_top}
C {sky130_stdcells/and2b_1.sym} 1920 -40 0 0 {name=xaam VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 -60 0 0 {name=l107 sig_type=std_logic lab=w45}
C {devices/lab_pin.sym} 1860 -20 0 0 {name=l108 sig_type=std_logic lab=aampc}
C {devices/lab_pin.sym} 1980 -40 0 1 {name=l109 sig_type=std_logic lab=a_amp}
C {sky130_stdcells/and2b_1.sym} 1920 60 0 0 {name=xbbot VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 40 0 0 {name=l110 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l111 sig_type=std_logic lab=aampc}
C {devices/lab_pin.sym} 1980 60 0 1 {name=l112 sig_type=std_logic lab=b_bot}
C {sky130_stdcells/and2b_1.sym} 1920 160 0 0 {name=xbtop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 140 0 0 {name=l113 sig_type=std_logic lab=w05}
C {devices/lab_pin.sym} 1860 180 0 0 {name=l114 sig_type=std_logic lab=aampc}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l115 sig_type=std_logic lab=b_top}
C {sky130_stdcells/and2b_1.sym} 1920 260 0 0 {name=xbam VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 240 0 0 {name=l116 sig_type=std_logic lab=w45}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l117 sig_type=std_logic lab=bampc}
C {devices/lab_pin.sym} 1980 260 0 1 {name=l118 sig_type=std_logic lab=b_amp}
C {sky130_stdcells/and2b_1.sym} 1920 360 0 0 {name=xsth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 340 0 0 {name=l119 sig_type=std_logic lab=w45}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l120 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1980 360 0 1 {name=l121 sig_type=std_logic lab=s_th}
C {sky130_stdcells/and2b_1.sym} 1920 460 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 440 0 0 {name=l122 sig_type=std_logic lab=w45}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l123 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1980 460 0 1 {name=l124 sig_type=std_logic lab=rst}
C {sky130_stdcells/nor2_1.sym} 1920 560 0 0 {name=xsota VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 540 0 0 {name=l125 sig_type=std_logic lab=p1r}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l126 sig_type=std_logic lab=w45}
C {devices/lab_pin.sym} 1980 560 0 1 {name=l127 sig_type=std_logic lab=s_ota}
T {REFERENCE SELECT} 2340 -380 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_1.sym} 2400 -240 0 0 {name=xarp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 -260 0 0 {name=l128 sig_type=std_logic lab=a_amp}
C {devices/lab_pin.sym} 2340 -220 0 0 {name=l129 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2460 -240 0 1 {name=l130 sig_type=std_logic lab=a_rp}
C {sky130_stdcells/and2_1.sym} 2400 -140 0 0 {name=xarn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 -160 0 0 {name=l131 sig_type=std_logic lab=a_amp}
C {devices/lab_pin.sym} 2340 -120 0 0 {name=l132 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2460 -140 0 1 {name=l133 sig_type=std_logic lab=a_rn}
C {sky130_stdcells/and2_1.sym} 2400 -40 0 0 {name=xarz VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l134 sig_type=std_logic lab=a_amp}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l135 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 2460 -40 0 1 {name=l136 sig_type=std_logic lab=a_rz}
C {sky130_stdcells/and2_1.sym} 2400 60 0 0 {name=xbrp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 40 0 0 {name=l137 sig_type=std_logic lab=b_amp}
C {devices/lab_pin.sym} 2340 80 0 0 {name=l138 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2460 60 0 1 {name=l139 sig_type=std_logic lab=b_rp}
C {sky130_stdcells/and2_1.sym} 2400 160 0 0 {name=xbrn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 140 0 0 {name=l140 sig_type=std_logic lab=b_amp}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l141 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l142 sig_type=std_logic lab=b_rn}
C {sky130_stdcells/and2_1.sym} 2400 260 0 0 {name=xbrz VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 240 0 0 {name=l143 sig_type=std_logic lab=b_amp}
C {devices/lab_pin.sym} 2340 280 0 0 {name=l144 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 2460 260 0 1 {name=l145 sig_type=std_logic lab=b_rz}
C {devices/opin.sym} -400 340 0 0 {name=p32 lab=clr}
C {sky130_stdcells/and3_1.sym} 1920 1100 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 1060 0 0 {name=l400 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l401 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1860 1140 0 0 {name=l403 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 1980 1100 0 1 {name=l402 sig_type=std_logic lab=clr}
T {Output clear in pass 1, from the reset closing to the falling clock edge, so the plain reset has half a period after it. The 6 ns tap keeps it off in the first 4.5 ns of pass 2, while rst is still high.} 1780 1170 0 0 0.22 0.22 {}
