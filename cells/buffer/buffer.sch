v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -520 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -480 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -440 0 0 {name=p6 lab=ibias}
C {ipin.sym} -900 -400 0 0 {name=p7 lab=ready}
C {ipin.sym} -900 -360 0 0 {name=p8 lab=en}
T {bias mirror} -620 -440 0 0 0.3 0.3 {}
T {first stage} 160 -440 0 0 0.3 0.3 {}
T {class-AB output} 700 -440 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=Mbias[3:0] L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -580 -270 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 units of 20 nA. Standard pfet because
Msource_gate is left with only 0.2 V of VSD
at ff 70 C, where lvt has three times the gds} -620 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -340 -300 0 0 {name=Msource_stack[1:0] L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -320 -270 0 1 {name=l7 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -320 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 units, 40 nA into
the nMOS stack} -360 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -80 -300 0 0 {name=Msource_gate L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -300 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 -270 0 1 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -60 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 unit feeds the floating pair.
A small floating current loads
gate_p less and keeps gain} -100 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -300 0 0 {name=Mload_diode L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 0 {name=l14 sig_type=std_logic lab=load}
C {lab_pin.sym} 200 -270 0 1 {name=l15 sig_type=std_logic lab=load}
C {lab_pin.sym} 200 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -300 0 0 {name=Mload_out L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l18 sig_type=std_logic lab=load}
C {lab_pin.sym} 460 -270 0 1 {name=l19 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 460 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt so the cascode diode fits below it.
W=8 has the lowest lvt gds at 0.2 V VSD} 160 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -100 0 0 {name=Mcasc_n L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l21 sig_type=std_logic lab=load}
C {lab_pin.sym} 160 -100 0 0 {name=l22 sig_type=std_logic lab=load}
C {lab_pin.sym} 200 -70 0 1 {name=l23 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 200 -100 0 1 {name=l24 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 0 {name=Mcasc_p L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l25 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 420 -100 0 0 {name=l26 sig_type=std_logic lab=load}
C {lab_pin.sym} 460 -70 0 1 {name=l27 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 460 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {gates on load, one VSG below vdd, so the pair
and the cascodes stay saturated from ss 0 C
at 5 uA to ff 70 C. Wide for a low VGS} 160 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 100 0 0 {name=Mpair_n[1:0] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l29 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 160 100 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 130 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 100 0 1 {name=l32 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 100 0 0 {name=Mpair_p[1:0] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l33 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 420 100 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 460 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt pair leaves the tail 0.1 V more VDS than
nfet_01v8 with vcore near 0.65 V. Gate area
kept small because inn sits on the 2 to 5 MOhm tap} 160 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=Mtail[1:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 320 0 0 {name=l38 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 units, 40 nA, sets gm1
and the slew rate} 280 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -340 100 0 0 {name=Mndiode_high[1:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 70 0 1 {name=l41 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -360 100 0 0 {name=l42 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -320 130 0 1 {name=l43 sig_type=std_logic lab=nref}
C {lab_pin.sym} -320 100 0 1 {name=l44 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -340 320 0 0 {name=Mndiode_low[1:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 290 0 1 {name=l45 sig_type=std_logic lab=nref}
C {lab_pin.sym} -360 320 0 0 {name=l46 sig_type=std_logic lab=nref}
C {lab_pin.sym} -320 350 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {nMOS loop diodes, 2 units each at 40 nA.
The lower one also biases every sink} -360 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=Mpdiode_high[1:0] L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l50 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 720 -270 0 1 {name=l51 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 720 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=Mpdiode_low[1:0] L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l53 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 680 -100 0 0 {name=l54 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 720 -70 0 1 {name=l55 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 720 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pMOS loop diodes, 2 units each at 40 nA.
Body on vdd like Mfloat_p, so both
see the same body effect} 680 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=Msink_stack[1:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l57 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 680 320 0 0 {name=l58 sig_type=std_logic lab=nref}
C {lab_pin.sym} 720 350 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l60 sig_type=std_logic lab=vss}
T {2 units, 40 nA under
the pMOS stack} 680 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=Mout_p[4:0] L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -300 0 0 {name=l62 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 980 -270 0 1 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -300 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {5 units: (40 nA)^2 / 10 nA x 5/4 gives
about 200 nA of quiescent current} 940 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -100 0 0 {name=Mfloat_p L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l65 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 940 -100 0 0 {name=l66 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 980 -70 0 1 {name=l67 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 980 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 0 {name=Mfloat_n L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 1 {name=l69 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1200 -100 0 0 {name=l70 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1240 -70 0 1 {name=l71 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1240 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {floating pair, 1 unit each,
shares the 20 nA of Msource_gate} 940 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=Mout_n[4:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 320 0 0 {name=l74 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 980 350 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {5 units, the same ratio
as the pMOS side} 940 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1220 320 0 0 {name=Msink_gate L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 290 0 1 {name=l77 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1200 320 0 0 {name=l78 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1240 350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1 unit, must equal Msource_gate
or the difference shows as offset} 1200 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=Cc_p model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l81 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1500 -170 0 1 {name=l82 sig_type=std_logic lab=out}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=Cc_n[1:0] model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l83 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1500 130 0 1 {name=l84 sig_type=std_logic lab=out}
T {Miller capacitors, 0.4 pF on gate_p and
2 x 1.38 pF on gate_n, about 24 kHz of loop
crossover. gate_n sits on vss, so the larger share
goes there. A small Cc_p still has to stay for
5 uA, where Mout_n is off. Without it the
loop oscillates at 5 uA. Bottom plates on out} 1480 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -500 0 0 {name=Mhold L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -500 0 0 {name=l201 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1240 -470 0 1 {name=l202 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1240 -500 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {Holds the output pMOS off until the core runs.
With ibias at zero nothing else keeps gate_p at vdd,
and the Miller capacitor would drag it up with vref.
lvt so that it holds from 0.6 V of supply at ss 0 C.
L=8 leaks 42 pA into gate_p at ff 70 C with ready high.
L=1 leaked 630 pA (1.3 mV of offset), and L=20
no longer held gate_p at 0.6 V} 1280 -610 0 0 0.2 0.2 {}

T {supply-step injector} 2200 -440 0 0 0.3 0.3 {}
T {A supply step must move gate_p with vdd, but Cc_p holds it to out.
These devices push C dvdd/dt into gate_p, both ways, so that
the output pMOS keeps its VSG through 2 us supply edges} 2200 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -300 0 0 {name=Mrise_diode L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 -330 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -300 0 0 {name=l211 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2240 -270 0 1 {name=l212 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2240 -300 0 1 {name=l213 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -300 0 0 {name=Mrise_out L=10 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 -300 0 0 {name=l215 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2500 -270 0 1 {name=l216 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2500 -300 0 1 {name=l217 sig_type=std_logic lab=vdd}
T {Rising edges: rise lags vdd on Crise, and the
mirror sources the charging current into gate_p.
lvt as Mload_out, so rise stays above fall down
to 1.1 V of supply. 20 nA keeps the diode fast
enough for 2 us edges. The injector's two 20 nA
outputs on gate_p cost about 8 dB of loop gain} 2200 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2220 -80 0 0 {name=Mfall_rise L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -110 0 1 {name=l218 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2200 -80 0 0 {name=l219 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2240 -50 0 1 {name=l220 sig_type=std_logic lab=fall}
C {lab_pin.sym} 2240 -80 0 1 {name=l221 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2480 -80 0 0 {name=Mfall_gate L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -110 0 1 {name=l222 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2460 -80 0 0 {name=l223 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2500 -50 0 1 {name=l224 sig_type=std_logic lab=fall}
C {lab_pin.sym} 2500 -80 0 1 {name=l225 sig_type=std_logic lab=vss}
T {Falling edges: Cfall pulls fall down and both
gates sink more. Mfall_gate takes the charge out
of gate_p, and Mfall_rise drags rise down with vdd.
Without Mfall_rise, rise stays high after a fall and
the mirror starves gate_p for 30 us, which lifted out
by 6% during a 1.1 V dip. Matched pair, so the 20 nA
of Mrise_out and Mfall_gate cancel at gate_p} 2200 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2220 240 0 0 {name=Mfall_diode[1:0] L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 210 0 1 {name=l226 sig_type=std_logic lab=fall}
C {lab_pin.sym} 2200 240 0 0 {name=l227 sig_type=std_logic lab=fall}
C {lab_pin.sym} 2240 270 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 240 0 1 {name=l229 sig_type=std_logic lab=vss}
T {2 units under the two gates copy the bias_n
stack, so each gate carries 20 nA. The diodes
also soak up Cfall on rising edges, so fall
never sticks} 2200 290 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=Crise model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 1 {name=l230 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2800 -170 0 1 {name=l231 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=Cfall model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l232 sig_type=std_logic lab=fall}
C {lab_pin.sym} 2800 130 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {Crise 0.5 pF and Cfall 1 pF. Cfall feeds both
gates, so it is twice Crise. 0.5 pF is what gate_p
needs (Cc_p and its wiring). A larger Crise makes up
for the diode's lag on rising edges but overshoots
on falling ones, where the charge arrives at once.
Bottom plates on vss and vdd} 2780 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -500 0 0 {name=Ctrack model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -530 0 1 {name=l238 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2800 -470 0 1 {name=l239 sig_type=std_logic lab=vdd}
T {0.5 pF ties gate_p to vdd and halves what is left
of the injector's error on either edge. 1 pF did
better on steps but cost 8 degrees of margin and
6 us of load-step settling. Bottom plate on vdd} 2780 -450 0 0 0.2 0.2 {}

T {power-down pull} 3100 -440 0 0 0.3 0.3 {}
T {Pulls out to vss only when en and ready are both low. ready
alone also falls in a supply sag, and there vref must decay
through the ladder, so that a brown-out comparator on vref
never reads a collapsed reference as a healthy supply.
ready low also holds gate_p at vdd, so the pull never
fights the output pMOS} 3100 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3120 -220 0 0 {name=Mnor_p_en L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -250 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -220 0 0 {name=l301 sig_type=std_logic lab=en}
C {lab_pin.sym} 3140 -190 0 1 {name=l302 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} 3140 -220 0 1 {name=l303 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3120 -60 0 0 {name=Mnor_p_ready L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -90 0 1 {name=l304 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} 3100 -60 0 0 {name=l305 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3140 -30 0 1 {name=l306 sig_type=std_logic lab=pull}
C {lab_pin.sym} 3140 -60 0 1 {name=l307 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 3120 140 0 0 {name=Mnor_n_en L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 110 0 1 {name=l308 sig_type=std_logic lab=pull}
C {lab_pin.sym} 3100 140 0 0 {name=l309 sig_type=std_logic lab=en}
C {lab_pin.sym} 3140 170 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 140 0 1 {name=l311 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3380 140 0 0 {name=Mnor_n_ready L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 110 0 1 {name=l312 sig_type=std_logic lab=pull}
C {lab_pin.sym} 3360 140 0 0 {name=l313 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3400 170 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 140 0 1 {name=l315 sig_type=std_logic lab=vss}
T {NOR2 of en and ready, minimum width.
It drives only the pull's gate, so
L=1 is for leakage, not speed} 3100 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3640 140 0 0 {name=Mpull L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 110 0 1 {name=l316 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 140 0 0 {name=l317 sig_type=std_logic lab=pull}
C {lab_pin.sym} 3660 170 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 140 0 1 {name=l319 sig_type=std_logic lab=vss}
T {W=0.42 keeps its drain small on out.
L=4 still takes 20 pF from 1 V below
10 mV in about 7 us at ss 0 C and 1.5 V,
and leaks under 2 pA at ff 70 C} 3620 190 0 0 0.2 0.2 {}

T {output nMOS hold} 4000 -440 0 0 0.3 0.3 {}
T {While ready is low, gate_n and nref go to vss and bias_p to vdd. The output nMOS and
both floating devices are then off, so out decays through the ladder alone instead of
being pulled to vss. gate_p is held on after ready rises until nref is back, because
gate_n recharges through Mfloat_n from gate_p} 4000 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4020 -220 0 0 {name=Mready_inv_p L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 -250 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -220 0 0 {name=l401 sig_type=std_logic lab=ready}
C {lab_pin.sym} 4040 -190 0 1 {name=l402 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 4040 -220 0 1 {name=l403 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 4020 140 0 0 {name=Mready_inv_n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 110 0 1 {name=l404 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 4000 140 0 0 {name=l405 sig_type=std_logic lab=ready}
C {lab_pin.sym} 4040 170 0 1 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 140 0 1 {name=l407 sig_type=std_logic lab=vss}
T {Inverter on ready, minimum width.
L=1 for leakage, as in the NOR} 4000 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 5400 140 0 0 {name=Mhold_gate_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 110 0 1 {name=l408 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 5380 140 0 0 {name=l409 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 5420 170 0 1 {name=l410 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 140 0 1 {name=l411 sig_type=std_logic lab=vss}
T {Holds the output nMOS off. L=4 leaks
0.6 pA into gate_n at ff 70 C with
ready high, about 1 uV of offset} 5380 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 5860 140 0 0 {name=Mhold_nref L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 110 0 1 {name=l412 sig_type=std_logic lab=nref}
C {lab_pin.sym} 5840 140 0 0 {name=l413 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 5880 170 0 1 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 140 0 1 {name=l415 sig_type=std_logic lab=vss}
T {Stops the tail and every sink. Clamped
here rather than at bias_n, since nref
alone decays for tens of us and the
release reads nref} 5840 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5860 -220 0 0 {name=Mhold_bias_p L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 -250 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5840 -220 0 0 {name=l417 sig_type=std_logic lab=release}
C {lab_pin.sym} 5880 -190 0 1 {name=l418 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 5880 -220 0 1 {name=l419 sig_type=std_logic lab=vdd}
T {Turns Mfloat_p off while gate_p is held.
Without it the held gate_p fed the hold
on gate_n through Mfloat_p, 10.7 nA
in power-down at ss 0 C} 5840 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4480 -220 0 0 {name=Mwait_set L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -250 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 -220 0 0 {name=l421 sig_type=std_logic lab=ready}
C {lab_pin.sym} 4500 -190 0 1 {name=l422 sig_type=std_logic lab=bias_wait}
C {lab_pin.sym} 4500 -220 0 1 {name=l423 sig_type=std_logic lab=vdd}
T {Sets bias_wait while
ready is low} 4460 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4480 140 0 0 {name=Mwait_clear L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 110 0 1 {name=l424 sig_type=std_logic lab=bias_wait}
C {lab_pin.sym} 4460 140 0 0 {name=l425 sig_type=std_logic lab=nref}
C {lab_pin.sym} 4500 170 0 1 {name=l426 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 140 0 1 {name=l427 sig_type=std_logic lab=vss}
T {Clears bias_wait once nref is back.
Narrow and long, so that it waits for
the full nref. A W=4 unit let go with
nref 8% low and out overshot by 6%
at ff 70 C} 4460 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4940 -220 0 0 {name=Mrelease_p L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4960 -250 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 -220 0 0 {name=l429 sig_type=std_logic lab=bias_wait}
C {lab_pin.sym} 4960 -190 0 1 {name=l430 sig_type=std_logic lab=release}
C {lab_pin.sym} 4960 -220 0 1 {name=l431 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 4940 140 0 0 {name=Mrelease_n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4960 110 0 1 {name=l432 sig_type=std_logic lab=release}
C {lab_pin.sym} 4920 140 0 0 {name=l433 sig_type=std_logic lab=bias_wait}
C {lab_pin.sym} 4960 170 0 1 {name=l434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 140 0 1 {name=l435 sig_type=std_logic lab=vss}
T {Squares up bias_wait, which
falls over a few us} 4920 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5400 -220 0 0 {name=Mhold_gate_p L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -250 0 1 {name=l436 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 -220 0 0 {name=l437 sig_type=std_logic lab=release}
C {lab_pin.sym} 5420 -190 0 1 {name=l438 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5420 -220 0 1 {name=l439 sig_type=std_logic lab=vdd}
T {Keeps gate_p at vdd while gate_n
recharges. Released with ready, the output
pMOS came on and out overshot by 28%
after a 5 us hold. Minimum size holds
gate_p within 10 mV at ss 0 C and leaks
2 fA into it at ff 70 C} 5380 -170 0 0 0.2 0.2 {}

