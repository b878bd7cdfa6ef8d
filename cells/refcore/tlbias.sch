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
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP4A L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP4B L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -470 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MP4C L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP4D L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -470 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MP6 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -470 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MP7 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1120 -470 0 1 {name=l23 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1120 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Same 4/16 unit as the bmult mirror, IP/2 each. Node a gets IP for M4 and IP/2 each for M3 and M5} 0 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M4 L=9 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -250 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -220 0 1 {name=l27 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 20 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M4 shares the W and L bin of MR1 and MR2 and carries IP} -40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MR2A L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l29 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 280 -250 0 0 {name=l30 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 320 -220 0 1 {name=l31 sig_type=std_logic lab=mr2n1}
C {lab_pin.sym} 320 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MR2B L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l33 sig_type=std_logic lab=mr2n1}
C {lab_pin.sym} 480 -250 0 0 {name=l34 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 520 -220 0 1 {name=l35 sig_type=std_logic lab=mr2n2}
C {lab_pin.sym} 520 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MR2C L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l37 sig_type=std_logic lab=mr2n2}
C {lab_pin.sym} 680 -250 0 0 {name=l38 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 720 -220 0 1 {name=l39 sig_type=std_logic lab=mr2n3}
C {lab_pin.sym} 720 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MR2D L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l41 sig_type=std_logic lab=mr2n3}
C {lab_pin.sym} 880 -250 0 0 {name=l42 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 920 -220 0 1 {name=l43 sig_type=std_logic lab=mr2n4}
C {lab_pin.sym} 920 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MR2E L=10 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l45 sig_type=std_logic lab=mr2n4}
C {lab_pin.sym} 1080 -250 0 0 {name=l46 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1120 -220 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MR2 copies the MR1 stack and carries the same current, so it has the same drop} 300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M3_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -20 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 10 0 1 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -20 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M3_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -20 0 0 {name=l54 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 10 0 1 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 -20 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=M3_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -20 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 10 0 1 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 -20 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M3_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 -20 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 10 0 1 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 -20 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 0 0 {name=M3_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 -20 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 10 0 1 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -20 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=M3_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 1 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 -20 0 0 {name=l70 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 10 0 1 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 -20 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=M3_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l73 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 -20 0 0 {name=l74 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 10 0 1 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 -20 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=M3_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 -20 0 0 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 10 0 1 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 -20 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -20 0 0 {name=M3_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -50 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 1580 -20 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 10 0 1 {name=l83 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 -20 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M3_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 140 0 0 {name=l86 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l87 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M3_11 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 140 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 170 0 1 {name=l91 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 140 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M3_12 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l93 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 140 0 0 {name=l94 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 170 0 1 {name=l95 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M3_13 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l97 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 140 0 0 {name=l98 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 170 0 1 {name=l99 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 140 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M3_14 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l101 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 140 0 0 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 170 0 1 {name=l103 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 140 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=M3_15 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 140 0 0 {name=l106 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 170 0 1 {name=l107 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 140 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M3_16 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l109 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 140 0 0 {name=l110 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 170 0 1 {name=l111 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 140 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=M3_17 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l113 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 140 0 0 {name=l114 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 170 0 1 {name=l115 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 140 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -20 0 0 {name=M6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -50 0 1 {name=l117 sig_type=std_logic lab=b}
C {lab_pin.sym} 1880 -20 0 0 {name=l118 sig_type=std_logic lab=b}
C {lab_pin.sym} 1920 10 0 1 {name=l119 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1920 -20 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Pair M3 and M6 on s1. 17 units of 2/5 against one at equal current give the PTAT step n VT ln 17} 0 300 0 0 0.2 0.2 {}
T {M3 drains into node a rather than vdd, so the supply never reaches the pair} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M5_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l121 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 480 0 0 {name=l122 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 510 0 1 {name=l123 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 480 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M5_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l125 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 480 0 0 {name=l126 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 510 0 1 {name=l127 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 480 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M5_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l129 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 480 0 0 {name=l130 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 510 0 1 {name=l131 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 480 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M5_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l133 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 480 0 0 {name=l134 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 510 0 1 {name=l135 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 480 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M5_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l137 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 480 0 0 {name=l138 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 510 0 1 {name=l139 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 480 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M5_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l141 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 480 0 0 {name=l142 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 510 0 1 {name=l143 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 480 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M5_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l145 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 480 0 0 {name=l146 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 510 0 1 {name=l147 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 480 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M5_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l149 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 480 0 0 {name=l150 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 510 0 1 {name=l151 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 480 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=M5_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l153 sig_type=std_logic lab=a}
C {lab_pin.sym} 1580 480 0 0 {name=l154 sig_type=std_logic lab=b}
C {lab_pin.sym} 1620 510 0 1 {name=l155 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 480 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l157 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 640 0 0 {name=l158 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 670 0 1 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 640 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M5_11 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l161 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 640 0 0 {name=l162 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 670 0 1 {name=l163 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 640 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M5_12 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l165 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 640 0 0 {name=l166 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 670 0 1 {name=l167 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 640 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M5_13 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l169 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 640 0 0 {name=l170 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 670 0 1 {name=l171 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 640 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M5_14 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l173 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 640 0 0 {name=l174 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 670 0 1 {name=l175 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 640 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=M5_15 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l177 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 640 0 0 {name=l178 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 670 0 1 {name=l179 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 640 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M5_16 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l181 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 640 0 0 {name=l182 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 670 0 1 {name=l183 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 640 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=M5_17 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l185 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 640 0 0 {name=l186 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 670 0 1 {name=l187 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 640 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=M7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l189 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1880 480 0 0 {name=l190 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1920 510 0 1 {name=l191 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1920 480 0 1 {name=l192 sig_type=std_logic lab=vss}
T {Pair M5 and M7 on s2 with the same ratio. M5 drains into node a as well} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -20 0 0 {name=MS1 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -50 0 1 {name=l193 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2180 -20 0 0 {name=l194 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2220 10 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -20 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MS2 L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l197 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2180 480 0 0 {name=l198 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2220 510 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 480 0 1 {name=l200 sig_type=std_logic lab=vss}
T {Copies of M1, IP each, half from each device of the pair} 2150 80 0 0 0.2 0.2 {}
C {capa.sym} 2600 -500 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 2600 -530 0 1 {name=l201 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 2600 -470 0 1 {name=l202 sig_type=std_logic lab=vss}
T {vcore over the MR2 stack and M7} 2630 -460 0 0 0.2 0.2 {}
C {capa.sym} 2600 -300 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 2600 -330 0 1 {name=l203 sig_type=std_logic lab=a}
C {lab_pin.sym} 2600 -270 0 1 {name=l204 sig_type=std_logic lab=vss}
T {node a spans both pair arrays} 2630 -260 0 0 0.2 0.2 {}
C {capa.sym} 2600 -100 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2600 -130 0 1 {name=l205 sig_type=std_logic lab=b}
C {lab_pin.sym} 2600 -70 0 1 {name=l206 sig_type=std_logic lab=vss}
T {node b spans the M5 array} 2630 -60 0 0 0.2 0.2 {}
C {capa.sym} 2600 100 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2600 70 0 1 {name=l207 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2600 130 0 1 {name=l208 sig_type=std_logic lab=vss}
T {s1 spans the M3 array} 2630 140 0 0 0.2 0.2 {}
C {capa.sym} 2600 300 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 2600 270 0 1 {name=l209 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2600 330 0 1 {name=l210 sig_type=std_logic lab=vss}
T {s2 spans the M5 array} 2630 340 0 0 0.2 0.2 {}
T {Generated by cells/refcore/refcore_sheets.py. Edit the script, not this sheet.} -600 -700 0 0 0.2 0.2 {}
