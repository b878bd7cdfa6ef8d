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
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2A L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP2B L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -470 0 1 {name=l7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP1A L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 520 -470 0 1 {name=l11 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 520 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP1B L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 -470 0 1 {name=l15 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 720 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {4/16 pMOS unit, two per IP branch. Long L for line regulation, area for matching} 0 -620 0 0 0.2 0.2 {}
T {The diode sits over M2, so no branch stacks a pMOS diode on an nMOS diode} 0 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2C L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -250 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -220 0 1 {name=l19 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M2D L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 180 -250 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 -220 0 1 {name=l23 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 220 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M2E L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 -250 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 -220 0 1 {name=l27 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 420 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M2F L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 -250 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 -220 0 1 {name=l31 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 620 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M2G L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 -250 0 0 {name=l34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 820 -220 0 1 {name=l35 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 820 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M2H L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 -250 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 -220 0 1 {name=l39 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 1020 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M2I L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l41 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 -250 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 -220 0 1 {name=l43 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 1220 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=M2J L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l45 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1380 -250 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 -220 0 1 {name=l47 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 1420 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Upper part of M2 on the same gate takes the drain swing, so the supply barely moves VR1} 0 -350 0 0 0.2 0.2 {}
T {(a self-cascode with no bias of its own). With the lower pair K2 = 1.6 K1} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2A L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l49 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} -20 -50 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -20 0 1 {name=l51 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 20 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M2B L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l53 sig_type=std_logic lab=m2mid}
C {lab_pin.sym} 180 -50 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 -20 0 1 {name=l55 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 220 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M1 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l57 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 480 -50 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 520 -20 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4/9 nMOS unit, weak inversion at IP. M1 is the reference of every sink} 0 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR1A L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l61 sig_type=std_logic lab=vr1}
C {lab_pin.sym} -20 200 0 0 {name=l62 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 230 0 1 {name=l63 sig_type=std_logic lab=mr1n1}
C {lab_pin.sym} 20 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MR1B L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l65 sig_type=std_logic lab=mr1n1}
C {lab_pin.sym} 180 200 0 0 {name=l66 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 220 230 0 1 {name=l67 sig_type=std_logic lab=mr1n2}
C {lab_pin.sym} 220 200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MR1C L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l69 sig_type=std_logic lab=mr1n2}
C {lab_pin.sym} 380 200 0 0 {name=l70 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 420 230 0 1 {name=l71 sig_type=std_logic lab=mr1n3}
C {lab_pin.sym} 420 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MR1D L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l73 sig_type=std_logic lab=mr1n3}
C {lab_pin.sym} 580 200 0 0 {name=l74 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 620 230 0 1 {name=l75 sig_type=std_logic lab=mr1n4}
C {lab_pin.sym} 620 200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MR1E L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l77 sig_type=std_logic lab=mr1n4}
C {lab_pin.sym} 780 200 0 0 {name=l78 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 820 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MR1 is five equal 1.2/10 in deep triode, gates at vcore, in the W and L bin of MR2 and M4} 0 280 0 0 0.2 0.2 {}
T {It sets IP near 19 nA at tt and 27 C. The drop is about 18 mV against 0.2 V of overdrive} 0 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MB1 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l81 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 -50 0 0 {name=l82 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 920 -20 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MB2 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 -50 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1120 -20 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -50 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MB3 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -50 0 0 {name=l90 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1320 -20 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -50 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=MB4 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 -50 0 0 {name=l94 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1520 -20 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l96 sig_type=std_logic lab=vss}
T {ibias sink, four copies of M1 (4 IP, about 80 nA)} 900 30 0 0 0.2 0.2 {}
C {capa.sym} 1800 -500 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1800 -530 0 1 {name=l97 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1800 -470 0 1 {name=l98 sig_type=std_logic lab=vss}
T {pgate runs to every pMOS of the core} 1830 -460 0 0 0.2 0.2 {}
C {capa.sym} 1800 -300 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1800 -330 0 1 {name=l99 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1800 -270 0 1 {name=l100 sig_type=std_logic lab=vss}
T {ngate runs to the sinks and startup} 1830 -260 0 0 0.2 0.2 {}
C {capa.sym} 1800 -100 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 1800 -130 0 1 {name=l101 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1800 -70 0 1 {name=l102 sig_type=std_logic lab=vss}
T {vcore over the MR1 stack} 1830 -60 0 0 0.2 0.2 {}
C {capa.sym} 1800 100 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1800 70 0 1 {name=l103 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1800 130 0 1 {name=l104 sig_type=std_logic lab=vss}
T {ibias leaves the core for the buffer} 1830 140 0 0 0.2 0.2 {}
T {Generated by cells/refcore/refcore_sheets.py. Edit the script, not this sheet.} -600 -700 0 0 0.2 0.2 {}
