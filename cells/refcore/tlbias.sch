v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=vss}
C {opin.sym} -600 -380 0 0 {name=p3 lab=vcore}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=pgate}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=ngate}
C {iopin.sym} -600 -260 0 0 {name=p6 lab=a}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=b}
C {iopin.sym} -600 -180 0 0 {name=p8 lab=s1}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=s2}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=vr2}
C {iopin.sym} -600 -60 0 0 {name=p11 lab=mr2n1}
T {a b s1 s2 vr2 mr2n1 are pins only so that the testbenches can read them by names
that the schematic and the extracted core share} -560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP4[3:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP6 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -470 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP7 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 520 -470 0 1 {name=l11 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 520 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Same 4/16 unit as the bmult mirror, IP/2 each. Node a gets IP for M4 and IP/2 each for M3 and M5} 0 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M4 L=9 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -250 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -220 0 1 {name=l15 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M4 shares the W and L bin of MR1 and MR2 and carries IP} -40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MR2[4:0] L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l17 sig_type=std_logic lab=vr2,mr2n1,mr2n2,mr2n3,mr2n4}
C {lab_pin.sym} 380 -250 0 0 {name=l18 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 420 -220 0 1 {name=l19 sig_type=std_logic lab=mr2n1,mr2n2,mr2n3,mr2n4,vss}
C {lab_pin.sym} 420 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MR2 copies the MR1 stack and carries the same current, so it has the same drop} 400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3[16:0] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Pair M3 and M6 on s1. 17 units of 2/5 against one at equal current give the PTAT step n VT ln 17} 0 80 0 0 0.2 0.2 {}
T {M3 drains into node a rather than vdd, so the supply never reaches the pair} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5[16:0] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 250 0 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 280 0 1 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l33 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 280 250 0 0 {name=l34 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 320 280 0 1 {name=l35 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Pair M5 and M7 on s2 with the same ratio. M5 drains into node a as well} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 0 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 720 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MS2 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 250 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 720 280 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Copies of M1, IP each, half from each device of the pair} 650 330 0 0 0.2 0.2 {}
