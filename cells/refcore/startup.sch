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
C {lab_pin.sym} 820 -270 0 1 {name=l29 sig_type=std_logic lab=inject}
C {lab_pin.sym} 820 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Injector, pulls pgate down while kick is high.
Long so that it injects a few uA at most. W 1 so that it
already conducts at the 0.6 V that kick reaches on a dip's return} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l32 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {ready charges from a weak copy of IP (0.42/20 against the 4/16 unit, about IP/25),
so the buffer is released well after the injector, once vcore has settled
and a 100 us supply ramp has ended} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MRN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l35 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 780 150 0 0 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 180 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Clears ready at once while kick is high} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MRC L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Gate capacitor of about 0.8 pF on ready sets that delay} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=Mlow_sense L=5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=ls1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=ls2 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1320 -270 0 1 {name=ls3 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1320 -300 0 1 {name=ls4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=Mlow_sink[2:0] L=9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=ls5 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1280 -150 0 0 {name=ls6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1320 -120 0 1 {name=ls7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=ls8 sig_type=std_logic lab=vss}
T {Supply-low sense. The lvt pfet from vdd with its gate at vcore must source
the 3 IP that the sink copies from M1, which it does only while vdd is above
vcore + VSG. Small gate, because its channel sits at vdd and couples vcore to
every supply edge. Three sink units slew supply_ok three times as fast as one
in a short dip, and L 5 puts the trip near 1.41 V at ss and 0 C, so that the
release stays under 1.48 V in every mismatch sample} 1360 -360 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1720 20 0 1 {name=ls17 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 1680 50 0 0 {name=ls18 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 1720 80 0 1 {name=ls19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 50 0 1 {name=ls20 sig_type=std_logic lab=vss}
T {Clears ready during the dip itself, so the buffer is held
before the supply returns} 1760 20 0 0 0.2 0.2 {}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=en}
C {opin.sym} -600 -180 0 0 {name=p8 lab=vref_ok}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=kick}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=supply_low}
T {kick and supply_low are pins only so that the testbenches can read them by name} -600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=Mlow_hold L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=lp1 sig_type=std_logic lab=supply_ok}
C {lab_pin.sym} 1280 50 0 0 {name=lp2 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 1320 80 0 1 {name=lp3 sig_type=std_logic lab=hysteresis}
C {lab_pin.sym} 1320 50 0 1 {name=lp4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=Mlow_extra L=18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=lp5 sig_type=std_logic lab=hysteresis}
C {lab_pin.sym} 1280 250 0 0 {name=lp6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1320 280 0 1 {name=lp7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 250 0 1 {name=lp8 sig_type=std_logic lab=vss}
T {Hysteresis. Once the sense trips, a fourth sink unit at L 18 (about 0.5 IP)
joins, so the pfet must carry a sixth more before it lets go: about 25 mV
between trip and release at ss, 0 C and at ff, 70 C} 1360 0 0 0 0.2 0.2 {}
T {power-down} 2200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=Men_up L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=lp9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=lp10 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -570 0 1 {name=lp11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 -600 0 1 {name=lp12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -450 0 0 {name=Men_down L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -480 0 1 {name=lp13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 -450 0 0 {name=lp14 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -420 0 1 {name=lp15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -450 0 1 {name=lp16 sig_type=std_logic lab=vss}
T {en inverter, minimum size: en is a driven logic input} 2260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=Mkick_off L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=lp17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=lp18 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -270 0 1 {name=lp19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2220 -300 0 1 {name=lp20 sig_type=std_logic lab=vdd}
T {Takes kick to vdd in power-down. About 20 uA against the 0.4 pF of CK,
so even a 0.2 us pulse leaves kick high and the injector fires when en rises} 2260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=Minj_en L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 1 {name=lp21 sig_type=std_logic lab=inject}
C {lab_pin.sym} 2180 -150 0 0 {name=lp22 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -120 0 1 {name=lp23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -150 0 1 {name=lp24 sig_type=std_logic lab=vss}
T {In series with the injector, stops the injection while en is low} 2260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mpgate_off L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lp25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=lp26 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 30 0 1 {name=lp27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 0 0 1 {name=lp28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=Mngate_off L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=lp29 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2180 150 0 0 {name=lp30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 180 0 1 {name=lp31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 150 0 1 {name=lp32 sig_type=std_logic lab=vss}
T {Mirror gates to their off rails in power-down. L 4 keeps their leakage
at ff and 70 C to tens of pA against the 20 nA of IP} 2260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Mready_off L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=lp33 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 2180 300 0 0 {name=lp34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 330 0 1 {name=lp35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=lp36 sig_type=std_logic lab=vss}
T {Clears ready at once in power-down, not through kick} 2260 260 0 0 0.2 0.2 {}
T {ready squared up} 3000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=Mready_n_up L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=lp37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -600 0 0 {name=lp38 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 3020 -570 0 1 {name=lp39 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 3020 -600 0 1 {name=lp40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -450 0 0 {name=Mready_n_down L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=lp41 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 2980 -450 0 0 {name=lp42 sig_type=std_logic lab=ready_ramp}
C {lab_pin.sym} 3020 -420 0 1 {name=lp43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -450 0 1 {name=lp44 sig_type=std_logic lab=vss}
T {ready_ramp rises at a few mV/us, so the first inverter is long
to keep its crowbar current under a microamp while it passes mid-rail} 3060 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=Mready_up L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=lp45 sig_type=std_logic lab=ready_up}
C {lab_pin.sym} 2980 -300 0 0 {name=lp46 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 3020 -270 0 1 {name=lp47 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3020 -300 0 1 {name=lp48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=Mready_down L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=lp49 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2980 -150 0 0 {name=lp50 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 3020 -120 0 1 {name=lp51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -150 0 1 {name=lp52 sig_type=std_logic lab=vss}
T {drives the buffer's hold and pull and the top's wiring. The hold, the pull
and the flag's delay all take this one ready} 3060 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=Mready_limit L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=lp701 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -300 0 0 {name=lp702 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3420 -270 0 1 {name=lp703 sig_type=std_logic lab=ready_up}
C {lab_pin.sym} 3420 -300 0 1 {name=lp704 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -150 0 0 {name=Mready_cap L=9 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -180 0 1 {name=lp705 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -150 0 0 {name=lp706 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3420 -120 0 1 {name=lp707 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -150 0 1 {name=lp708 sig_type=std_logic lab=vss}
T {ready rises through a copy of IP into about 0.8 pF, some 10 mV/us, and falls at once.
So a supply that returns fast from a dip leaves ready half a volt under vdd for a few
us, and the buffer's lvt hold clamps gate_p while the loop recovers its headroom} 3460 -340 0 0 0.2 0.2 {}
T {vref_ok} 3800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -450 0 0 {name=Mok_sink L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -480 0 1 {name=lp601 sig_type=std_logic lab=ok_bias}
C {lab_pin.sym} 3780 -450 0 0 {name=lp602 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3820 -420 0 1 {name=lp603 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -450 0 1 {name=lp604 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=Mok_mirror L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -630 0 1 {name=lp605 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -600 0 0 {name=lp606 sig_type=std_logic lab=ok_bias}
C {lab_pin.sym} 3820 -570 0 1 {name=lp607 sig_type=std_logic lab=ok_bias}
C {lab_pin.sym} 3820 -600 0 1 {name=lp608 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=Mok_source[2:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 1 {name=lp609 sig_type=std_logic lab=vdd,source2,source1}
C {lab_pin.sym} 3780 -300 0 0 {name=lp610 sig_type=std_logic lab=ok_bias}
C {lab_pin.sym} 3820 -270 0 1 {name=lp611 sig_type=std_logic lab=source2,source1,ok_ramp}
C {lab_pin.sym} 3820 -300 0 1 {name=lp612 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Mok_reset L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=lp613 sig_type=std_logic lab=ok_ramp}
C {lab_pin.sym} 3780 0 0 0 {name=lp614 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} 3820 30 0 1 {name=lp615 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 0 0 1 {name=lp616 sig_type=std_logic lab=vss}
T {The flag's charge current. A W 1 nfet on ngate, in the wide bin, sinks about IP/10
from a pMOS diode whose copy, three units in series, feeds a third of it into ok_ramp. A narrow nfet sits 0.12 V higher
in threshold and would give tens of pA, and a narrow pfet on pgate sits low and
would give 14 nA} 3860 -490 0 0 0.2 0.2 {}
T {holds ok_ramp at zero while ready is low} 3860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 150 0 0 {name=Mok_cap L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 120 0 1 {name=lp61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 150 0 0 {name=lp62 sig_type=std_logic lab=ok_ramp}
C {lab_pin.sym} 3820 180 0 1 {name=lp63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 150 0 1 {name=lp64 sig_type=std_logic lab=vss}
T {Gate capacitor of about 1.2 pF. ok_ramp starts from zero on a supply ramp,
which reads as not settled, and the mirror takes it to the inverter's threshold
some hundreds of us after ready rises, longer than the buffer needs to slew
and settle once the hold lets go} 3860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 300 0 0 {name=Mok_n_up L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=lp65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 300 0 0 {name=lp66 sig_type=std_logic lab=ok_ramp}
C {lab_pin.sym} 3820 330 0 1 {name=lp67 sig_type=std_logic lab=unsettled}
C {lab_pin.sym} 3820 300 0 1 {name=lp68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 450 0 0 {name=Mok_n_down L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 420 0 1 {name=lp69 sig_type=std_logic lab=unsettled}
C {lab_pin.sym} 3780 450 0 0 {name=lp70 sig_type=std_logic lab=ok_ramp}
C {lab_pin.sym} 3820 480 0 1 {name=lp71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 450 0 1 {name=lp72 sig_type=std_logic lab=vss}
T {long, as the first ready inverter, for a slow input: unsettled is high until ok_ramp crosses} 3860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -600 0 0 {name=Mflag_up_en L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -630 0 1 {name=lp81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -600 0 0 {name=lp82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620 -570 0 1 {name=lp83 sig_type=std_logic lab=flag}
C {lab_pin.sym} 4620 -600 0 1 {name=lp84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -450 0 0 {name=Mflag_up_ok L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -480 0 1 {name=lp85 sig_type=std_logic lab=flag_ready}
C {lab_pin.sym} 4580 -450 0 0 {name=lp86 sig_type=std_logic lab=unsettled}
C {lab_pin.sym} 4620 -420 0 1 {name=lp87 sig_type=std_logic lab=vref_ok}
C {lab_pin.sym} 4620 -450 0 1 {name=lp88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -300 0 0 {name=Mflag_down_ok L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 1 {name=lp89 sig_type=std_logic lab=vref_ok}
C {lab_pin.sym} 4580 -300 0 0 {name=lp90 sig_type=std_logic lab=unsettled}
C {lab_pin.sym} 4620 -270 0 1 {name=lp91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 -300 0 1 {name=lp92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -150 0 0 {name=Mflag_down_en L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -180 0 1 {name=lp93 sig_type=std_logic lab=vref_ok}
C {lab_pin.sym} 4580 -150 0 0 {name=lp94 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620 -120 0 1 {name=lp95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 -150 0 1 {name=lp96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=Mflag_up_low L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=lp501 sig_type=std_logic lab=flag}
C {lab_pin.sym} 4580 0 0 0 {name=lp502 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 4620 30 0 1 {name=lp503 sig_type=std_logic lab=flag_low}
C {lab_pin.sym} 4620 0 0 1 {name=lp504 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=Mflag_down_low L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 120 0 1 {name=lp505 sig_type=std_logic lab=vref_ok}
C {lab_pin.sym} 4580 150 0 0 {name=lp506 sig_type=std_logic lab=supply_low}
C {lab_pin.sym} 4620 180 0 1 {name=lp507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 150 0 1 {name=lp508 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 300 0 0 {name=Mflag_up_ready L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 270 0 1 {name=lp901 sig_type=std_logic lab=flag_low}
C {lab_pin.sym} 4580 300 0 0 {name=lp902 sig_type=std_logic lab=ready_low}
C {lab_pin.sym} 4620 330 0 1 {name=lp903 sig_type=std_logic lab=flag_ready}
C {lab_pin.sym} 4620 300 0 1 {name=lp904 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 450 0 0 {name=Mflag_down_ready L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 420 0 1 {name=lp905 sig_type=std_logic lab=vref_ok}
C {lab_pin.sym} 4580 450 0 0 {name=lp906 sig_type=std_logic lab=ready_low}
C {lab_pin.sym} 4620 480 0 1 {name=lp907 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 450 0 1 {name=lp908 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 600 0 0 {name=Mready_low_up L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 570 0 1 {name=lp909 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 600 0 0 {name=lp910 sig_type=std_logic lab=ready}
C {lab_pin.sym} 4620 630 0 1 {name=lp911 sig_type=std_logic lab=ready_low}
C {lab_pin.sym} 4620 600 0 1 {name=lp912 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 750 0 0 {name=Mready_low_down L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 720 0 1 {name=lp913 sig_type=std_logic lab=ready_low}
C {lab_pin.sym} 4580 750 0 0 {name=lp914 sig_type=std_logic lab=ready}
C {lab_pin.sym} 4620 780 0 1 {name=lp915 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 750 0 1 {name=lp916 sig_type=std_logic lab=vss}
T {NOR of unsettled, enb, supply_low and ready_low drives the pin. en reaches it through
one inverter, so the flag falls before the power-down pull moves vref, and the sense takes it
down at once. ready_low is a long inverter on ready, which rises at 10 mV/us: after a dip deep
enough to discharge ready, the returning supply finds the flag low before the start-up has
cleared the delay, whatever the sense saw} 4660 -640 0 0 0.2 0.2 {}
