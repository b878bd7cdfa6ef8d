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
C {opin.sym} -600 -260 0 0 {name=p6 lab=ready}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MSU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=pull1}
C {lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSU3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=pull2}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MSU4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l13 sig_type=std_logic lab=pull3}
C {lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 -150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Pull-up on kick, four 0.42/20 in series with their gates at vcore.
Strong while vcore is low, about 5 nA at tt once the core runs
and under 30 nA at ff, 70 C, 1.95 V, well below what MSD sinks} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CK model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 130 0 1 {name=l18 sig_type=std_logic lab=kick}
T {About 400 fF from vdd, so kick follows a supply ramp, and the return
from a deep dip fires the injector whatever state the core was left in} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MSV L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 420 -70 0 1 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Releases kick only while vcore is near its level.
vcore tracks the nfet threshold, so this device sees
the same overdrive at every corner} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MSD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 100 0 0 {name=l24 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Mirror of M1, about 4 IP, so kick is also released only
while IP really flows. Either sense alone misses a state
left by a supply dip (vcore or ngate still charged)} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MSI L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 -300 0 0 {name=l28 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 -270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Injector, pulls pgate down while kick is high.
Long so that it injects a few uA at most. W 1 so that it
already conducts at the 0.6 V that kick reaches on a dip's return} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l32 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=ready}
C {lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {ready charges from a weak copy of IP (0.42/20 against the 4/16 unit, about IP/25),
so the buffer is released well after the injector, once vcore has settled
and a 100 us supply ramp has ended} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MRN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l35 sig_type=std_logic lab=ready}
C {lab_pin.sym} 780 150 0 0 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 180 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Clears ready at once while kick is high} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MRC L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=ready}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Gate capacitor of about 0.8 pF on ready sets that delay} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=Mlow_sense L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=ls1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=ls2 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1320 -270 0 1 {name=ls3 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1320 -300 0 1 {name=ls4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=Mlow_sink L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=ls5 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1280 -150 0 0 {name=ls6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1320 -120 0 1 {name=ls7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=ls8 sig_type=std_logic lab=vss}
T {Supply-low sense. The lvt pfet from vdd with its gate at vcore must source
the IP that the sink copies from M1, which it does only while vdd is above
vcore + VSG: about 1.43 V at ss and 0 C, 1.28 V at tt and 1.11 V at ff, 70 C.
Small gate, because its channel sits at vdd and couples vcore to every supply edge} 1360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=Mlow_up L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=ls9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=ls10 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1720 -270 0 1 {name=ls11 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 1720 -300 0 1 {name=ls12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=Mlow_down L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=ls13 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 1680 -150 0 0 {name=ls14 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1720 -120 0 1 {name=ls15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -150 0 1 {name=ls16 sig_type=std_logic lab=vss}
T {lvt pull-up over a long pull-down, so that the inverter
switches as soon as supply_ok falls a threshold below vdd,
also in a dip to 0.9 V} 1760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 50 0 0 {name=Mlow_clear L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=ls17 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1680 50 0 0 {name=ls18 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 1720 80 0 1 {name=ls19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 50 0 1 {name=ls20 sig_type=std_logic lab=vss}
T {Clears ready during the dip itself, so the buffer is held
before the supply returns} 1760 20 0 0 0.2 0.2 {}
