* ladder tap nodesets typed out by cells/ladder/ladder_gen.py. Do not edit by hand, rerun the script.
* tap voltages for 1.000 V at top, on the ladder instance xdut.xladder
.nodeset v(xdut.xladder.tap0)=0.8428 v(xdut.xladder.tap1)=0.8367 v(xdut.xladder.tap2)=0.8307 v(xdut.xladder.tap3)=0.8246
+ v(xdut.xladder.tap4)=0.8186 v(xdut.xladder.tap5)=0.8125 v(xdut.xladder.tap6)=0.8065 v(xdut.xladder.tap7)=0.8005
+ v(xdut.xladder.tap8)=0.7944 v(xdut.xladder.tap9)=0.7884 v(xdut.xladder.tap10)=0.7823 v(xdut.xladder.tap11)=0.7763
+ v(xdut.xladder.tap12)=0.7702 v(xdut.xladder.tap13)=0.7642 v(xdut.xladder.tap14)=0.7581 v(xdut.xladder.tap15)=0.7528
+ v(xdut.xladder.tap16)=0.7475 v(xdut.xladder.tap17)=0.7423 v(xdut.xladder.tap18)=0.7370 v(xdut.xladder.tap19)=0.7317
+ v(xdut.xladder.tap20)=0.7264 v(xdut.xladder.tap21)=0.7211 v(xdut.xladder.tap22)=0.7158 v(xdut.xladder.tap23)=0.7105
+ v(xdut.xladder.tap24)=0.7052 v(xdut.xladder.tap25)=0.6999 v(xdut.xladder.tap26)=0.6946 v(xdut.xladder.tap27)=0.6893
+ v(xdut.xladder.tap28)=0.6841 v(xdut.xladder.tap29)=0.6788 v(xdut.xladder.tap30)=0.6735 v(xdut.xladder.tap31)=0.6682
