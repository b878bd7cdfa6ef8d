v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=en}
C {opin.sym} -140 -60 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {static pin: minimum W and L 1 keep the off leakage low, speed does not matter} 60 -60 0 0 0.2 0.2 {}
T {sized as M1, it holds out high in power-down} 460 -60 0 0 0.2 0.2 {}
T {sized as M4, the pair in series only slows an edge that nothing times} 60 140 0 0 0.2 0.2 {}
T {off with en low, so a pin at mid-rail draws no crowbar current} 60 260 0 0 0.2 0.2 {}
T {minimum W and L 1, because its off leakage is the power-down current} 60 280 0 0 0.2 0.2 {}
