* amitrimref model at tt (tt, typ passives), fitted by 'make model' (amitrim/model.py) from block simulations of the extracted blocks, commit 162a1e8; generated file
.model amitrimref_fit amitrimref
+ vth0=0.746671132
+ slope=-7.71711179e-06
+ curvature=3.82851315e-07
+ line=0.00461248052
+ tnom=300.15
+ vnom=1.8
+ gain0=1.18640686
+ gain1=1.19497903
+ gain2=1.20367748
+ gain3=1.21250191
+ gain4=1.22146022
+ gain5=1.2305483
+ gain6=1.23977459
+ gain7=1.24913828
+ gain8=1.25865124
+ gain9=1.26830342
+ gain10=1.27810725
+ gain11=1.28806134
+ gain12=1.29817723
+ gain13=1.30844771
+ gain14=1.31888502
+ gain15=1.32815416
+ gain16=1.33756787
+ gain17=1.34710261
+ gain18=1.35677784
+ gain19=1.36658947
+ gain20=1.37655187
+ gain21=1.38665276
+ gain22=1.39690719
+ gain23=1.40731026
+ gain24=1.41788312
+ gain25=1.4286024
+ gain26=1.43948987
+ gain27=1.45053972
+ gain28=1.46177108
+ gain29=1.47316721
+ gain30=1.48474808
+ gain31=1.49650695
+ offset=0.000613762535
+ loop_gain=3619.4997
+ rout=1482600.45
+ iq=6.8860866e-07
+ iq_line=6.55616e-08
