v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -150 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 60 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 260 90 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 260 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W 1 keeps Ron under 500k at ss, 0 C, 1.5 V, and the junctions small on the string} 50 110 0 0 0.2 0.2 {}
T {L 0.5 for low leakage, the off gate sits 0.6 V below the taps} 50 130 0 0 0.2 0.2 {}
T {short L for the lowest |Vth|, so the pfet carries the high taps at 1.5 V where the nfet fades} 290 110 0 0 0.2 0.2 {}
T {off, it sees VGS of 0.6 V or more, so the short channel does not leak} 290 130 0 0 0.2 0.2 {}
