* amitrimref model at fast (ff, low passives), fitted by 'make model' (amitrim/model.py) from block simulations with the extracted core, commit 7176431; generated file
.model amitrimref_fit amitrimref
+ vth0=0.732586872
+ slope=1.43540553e-06
+ curvature=4.04121066e-07
+ line=0.00453422046
+ tnom=300.15
+ vnom=1.8
+ gain0=1.18642911
+ gain1=1.19499757
+ gain2=1.203692
+ gain3=1.21251252
+ gain4=1.2214663
+ gain5=1.23055022
+ gain6=1.23977197
+ gain7=1.24913125
+ gain8=1.25863869
+ gain9=1.26828618
+ gain10=1.27808484
+ gain11=1.28803394
+ gain12=1.29814389
+ gain13=1.30840905
+ gain14=1.31884047
+ gain15=1.32810299
+ gain16=1.33750792
+ gain17=1.34703561
+ gain18=1.35670309
+ gain19=1.36650727
+ gain20=1.37646086
+ gain21=1.38655385
+ gain22=1.39679955
+ gain23=1.40719424
+ gain24=1.41775646
+ gain25=1.42846681
+ gain26=1.4393444
+ gain27=1.45038479
+ gain28=1.46160484
+ gain29=1.4729909
+ gain30=1.48456058
+ gain31=1.49630873
+ offset=0.000677225869
+ loop_gain=3381.29749
+ rout=1374343.2
+ iq=1.11536416e-06
+ iq_line=6.32002256e-08
