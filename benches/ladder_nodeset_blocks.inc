* ladder tap nodesets typed out by cells/ladder/ladder_gen.py. Do not edit by hand, rerun the script.
* tap voltages for 1.000 V at top, on the ladder instance xladder
.nodeset v(xladder.tap0)=0.8428 v(xladder.tap1)=0.8367 v(xladder.tap2)=0.8307 v(xladder.tap3)=0.8246
+ v(xladder.tap4)=0.8186 v(xladder.tap5)=0.8125 v(xladder.tap6)=0.8065 v(xladder.tap7)=0.8005
+ v(xladder.tap8)=0.7944 v(xladder.tap9)=0.7884 v(xladder.tap10)=0.7823 v(xladder.tap11)=0.7763
+ v(xladder.tap12)=0.7702 v(xladder.tap13)=0.7642 v(xladder.tap14)=0.7581 v(xladder.tap15)=0.7528
+ v(xladder.tap16)=0.7475 v(xladder.tap17)=0.7423 v(xladder.tap18)=0.7370 v(xladder.tap19)=0.7317
+ v(xladder.tap20)=0.7264 v(xladder.tap21)=0.7211 v(xladder.tap22)=0.7158 v(xladder.tap23)=0.7105
+ v(xladder.tap24)=0.7052 v(xladder.tap25)=0.6999 v(xladder.tap26)=0.6946 v(xladder.tap27)=0.6893
+ v(xladder.tap28)=0.6841 v(xladder.tap29)=0.6788 v(xladder.tap30)=0.6735 v(xladder.tap31)=0.6682
