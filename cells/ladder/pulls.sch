v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -90 0 0 {name=p4 lab=t0}
C {iopin.sym} -400 -60 0 0 {name=p5 lab=t1}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=t2}
C {iopin.sym} -400 0 0 0 {name=p7 lab=t3}
C {iopin.sym} -400 30 0 0 {name=p8 lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpullup[6:0] L=19 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd,up5,up4,up3,up2,up1,up0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=up5,up4,up3,up2,up1,up0,t4}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mfeed[6:0] L=19 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=vdd,feed5,feed4,feed3,feed2,feed1,feed0}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l8 sig_type=std_logic lab=feed5,feed4,feed3,feed2,feed1,feed0,sink_gate}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=Mdiode L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l9 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 780 240 0 0 {name=l10 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 820 240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=Mpulldown[3:0] L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l13 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 1580 240 0 0 {name=l14 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1620 240 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 270 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pull-up on t4, so an open pin reads as code 16} 60 -60 0 0 0.2 0.2 {}
T {gate on ibias: a mirror of the buffer's Mbias units (W 4, L 10, about 20 nA each)} 60 -40 0 0 0.2 0.2 {}
T {seven in series at W 4, L 19 stay in Mbias's own bin and give about 2 nA,} 60 -20 0 0 0.2 0.2 {}
T {enough to hold the pin against 1 GOhm to 0.9 V} 60 0 0 0 0.2 0.2 {}
T {a narrower single device would leave the bin, and its lower threshold triples the current} 60 20 0 0 0.2 0.2 {}
T {the same stack, about 2 nA into the diode below} 860 -40 0 0 0.2 0.2 {}
T {off until the core runs, with ibias at vdd} 860 -20 0 0 0.2 0.2 {}
T {W 4, L 10, weak inversion at 2 nA, in the pull-downs' bin} 860 300 0 0 0.2 0.2 {}
T {pull-downs on t0 to t3, about 2 nA each} 1660 160 0 0 0.2 0.2 {}
T {L 12 against the diode's 10 takes back the 15 % that a pin driven to vdd adds through the drain voltage} 1660 300 0 0 0.2 0.2 {}
