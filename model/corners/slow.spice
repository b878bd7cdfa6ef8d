* amitrimref model at slow (ss, high passives), fitted by 'make model' (amitrim/model.py) from block simulations of the extracted blocks, commit 162a1e8; generated file
.model amitrimref_fit amitrimref
+ vth0=0.761026583
+ slope=-8.16089516e-06
+ curvature=3.66721068e-07
+ line=0.00468156463
+ tnom=300.15
+ vnom=1.8
+ gain0=1.18640187
+ gain1=1.19497284
+ gain2=1.2036703
+ gain3=1.21249347
+ gain4=1.22145099
+ gain5=1.23053773
+ gain6=1.23976293
+ gain7=1.2491252
+ gain8=1.25863769
+ gain9=1.26828837
+ gain10=1.27809103
+ gain11=1.28804352
+ gain12=1.29815859
+ gain13=1.3084274
+ gain14=1.31886344
+ gain15=1.32813086
+ gain16=1.33754481
+ gain17=1.34707779
+ gain18=1.35675174
+ gain19=1.36656153
+ gain20=1.37652318
+ gain21=1.38662215
+ gain22=1.39687522
+ gain23=1.40727627
+ gain24=1.41784909
+ gain25=1.42856629
+ gain26=1.43945234
+ gain27=1.45050002
+ gain28=1.4617307
+ gain29=1.47312456
+ gain30=1.48470394
+ gain31=1.49646044
+ offset=0.000565185729
+ loop_gain=3715.73571
+ rout=1542340.35
+ iq=6.2880681e-07
+ iq_line=5.76944667e-08
