* amitrimref model at fast (ff, low passives), fitted by 'make model' (amitrim/model.py) from block simulations of the extracted blocks, commit 162a1e8; generated file
.model amitrimref_fit amitrimref
+ vth0=0.732242898
+ slope=-7.47114613e-06
+ curvature=3.97330414e-07
+ line=0.00454860506
+ tnom=300.15
+ vnom=1.8
+ gain0=1.1864108
+ gain1=1.19498434
+ gain2=1.20368398
+ gain3=1.21250989
+ gain4=1.22146918
+ gain5=1.23055882
+ gain6=1.23978643
+ gain7=1.24915178
+ gain8=1.25866543
+ gain9=1.26831936
+ gain10=1.27812462
+ gain11=1.28808055
+ gain12=1.29819752
+ gain13=1.30846995
+ gain14=1.31890883
+ gain15=1.32817997
+ gain16=1.33759375
+ gain17=1.34713056
+ gain18=1.35680739
+ gain19=1.3666212
+ gain20=1.37658467
+ gain21=1.38668784
+ gain22=1.39694398
+ gain23=1.40734945
+ gain24=1.41792273
+ gain25=1.42864448
+ gain26=1.43953376
+ gain27=1.45058621
+ gain28=1.46181866
+ gain29=1.4732175
+ gain30=1.48480031
+ gain31=1.49656201
+ offset=0.000685535024
+ loop_gain=3311.16999
+ rout=1367033.94
+ iq=7.5422044e-07
+ iq_line=7.48958667e-08
