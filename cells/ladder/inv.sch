v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {opin.sym} -140 -90 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -50 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static code input: minimum W and long L keep the off leakage low, speed does not matter} 60 -20 0 0 0.2 0.2 {}
