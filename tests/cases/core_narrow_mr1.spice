* a core whose MR1 was drawn narrow: W=0.5 falls in the narrow bin, away from M4 and MR2
.subckt bmult_narrow vdd vss vcore pgate ngate
XMR1A vr1 vcore mr1n1 vss sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1
XMR1B mr1n1 vcore vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1
XMR2A vr2 vcore mr2n1 vss sky130_fd_pr__nfet_01v8 L=10 W=1.2 nf=1
XMR2B mr2n1 vcore vss vss sky130_fd_pr__nfet_01v8 L=10 W=1.2 nf=1
XM4 a a vr2 vss sky130_fd_pr__nfet_01v8 L=9 W=2 nf=1
.ends
