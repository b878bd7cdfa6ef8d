* amitrimref model at slow (ss, high passives), fitted by 'make model' (amitrim/model.py) from block simulations with the extracted core, commit 7176431; generated file
.model amitrimref_fit amitrimref
+ vth0=0.761618926
+ slope=1.34279492e-06
+ curvature=3.75757128e-07
+ line=0.00466066371
+ tnom=300.15
+ vnom=1.8
+ gain0=1.18642017
+ gain1=1.19498607
+ gain2=1.20367831
+ gain3=1.2124961
+ gain4=1.2214481
+ gain5=1.23052913
+ gain6=1.23974847
+ gain7=1.24910467
+ gain8=1.25861094
+ gain9=1.26825519
+ gain10=1.27805125
+ gain11=1.2879969
+ gain12=1.29810496
+ gain13=1.3083665
+ gain14=1.31879509
+ gain15=1.32805388
+ gain16=1.33745898
+ gain17=1.34698284
+ gain18=1.35664745
+ gain19=1.3664476
+ gain20=1.37639938
+ gain21=1.38648817
+ gain22=1.39673079
+ gain23=1.40712107
+ gain24=1.41768285
+ gain25=1.42838865
+ gain26=1.43926301
+ gain27=1.45029861
+ gain28=1.4615169
+ gain29=1.47289799
+ gain30=1.48446424
+ gain31=1.4962072
+ offset=0.000556468661
+ loop_gain=3820.36453
+ rout=1556158.26
+ iq=5.77503738e-07
+ iq_line=4.73182433e-08
