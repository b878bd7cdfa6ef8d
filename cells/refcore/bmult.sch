v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -380 0 0 {name=p3 lab=vcore}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=pgate}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=ngate}
C {iopin.sym} -600 -260 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=m2mid}
C {iopin.sym} -600 -180 0 0 {name=p8 lab=vr1}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=mr1n1}
T {m2mid vr1 mr1n1 are pins only so that the testbenches can read them by names
that the schematic and the extracted core share} -560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2[1:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP1[1:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -470 0 1 {name=l7 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {4/16 pMOS unit, two per IP branch. Long L for line regulation, area for matching} 0 -620 0 0 0.2 0.2 {}
T {The diode sits over M2, so no branch stacks a pMOS diode on an nMOS diode} 0 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2[9:2] L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -250 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -220 0 1 {name=l11 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Upper part of M2 on the same gate takes the drain swing, so the supply barely moves VR1} 0 -380 0 0 0.2 0.2 {}
T {(a self-cascode with no bias of its own). With the lower pair K2 = 1.6 K1} 0 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2[1:0] L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l13 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -20 0 1 {name=l15 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 20 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M1 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 280 -50 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -20 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4/9 nMOS unit, weak inversion at IP. M1 is the reference of every sink} 0 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MB[3:0] L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 -50 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 -20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ibias sink, four copies of M1 (4 IP, about 80 nA)} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR1[4:0] L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=vr1,mr1n1,mr1n2,mr1n3,mr1n4}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=mr1n1,mr1n2,mr1n3,mr1n4,vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MR1 is five equal 1.2/10 in deep triode, gates at vcore, in the W and L bin of MR2 and M4} 0 280 0 0 0.2 0.2 {}
T {It sets IP near 19 nA at tt and 27 C. The drop is about 18 mV against 0.2 V of overdrive} 0 310 0 0 0.2 0.2 {}
