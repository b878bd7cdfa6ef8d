* amitrimref model at tt (tt, typ passives), fitted by 'make model' (amitrim/model.py) from block simulations with the extracted core, commit 7176431; generated file
.model amitrimref_fit amitrimref
+ vth0=0.74713771
+ slope=1.48065479e-06
+ curvature=3.90837122e-07
+ line=0.00459522698
+ tnom=300.15
+ vnom=1.8
+ gain0=1.18642517
+ gain1=1.19499226
+ gain2=1.2036855
+ gain3=1.21250455
+ gain4=1.22145733
+ gain5=1.2305397
+ gain6=1.23976013
+ gain7=1.24911776
+ gain8=1.2586245
+ gain9=1.26827025
+ gain10=1.27806747
+ gain11=1.28801472
+ gain12=1.2981236
+ gain13=1.30838681
+ gain14=1.31881667
+ gain15=1.32807718
+ gain16=1.33748204
+ gain17=1.34700766
+ gain18=1.35667354
+ gain19=1.36647555
+ gain20=1.37642806
+ gain21=1.38651877
+ gain22=1.39676276
+ gain23=1.40715506
+ gain24=1.41771687
+ gain25=1.42842475
+ gain26=1.43930052
+ gain27=1.45033831
+ gain28=1.46155727
+ gain29=1.47294063
+ gain30=1.48450837
+ gain31=1.49625369
+ offset=0.000604873734
+ loop_gain=3714.00676
+ rout=1495308.69
+ iq=6.3241894e-07
+ iq_line=5.45643057e-08
