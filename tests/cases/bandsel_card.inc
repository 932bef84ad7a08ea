* Hand-written card for the band-select tests: code c spans 2.6 - 0.1 c GHz
* at vc_lo to 2.8 - 0.1 c GHz at vc_hi, code 2 falling to show the order.
.model qvco_tt qvco_model (
+ vc_lo=0.2 vc_hi=1.4
+ f0_0=2.6e9 f0_1=2.62e9 f0_2=2.64e9 f0_3=2.66e9 f0_4=2.7e9 f0_5=2.75e9 f0_6=2.8e9
+ f1_0=2.5e9 f1_1=2.52e9 f1_2=2.54e9 f1_3=2.56e9 f1_4=2.6e9 f1_5=2.65e9 f1_6=2.7e9
+ f2_0=2.6e9 f2_1=2.55e9 f2_2=2.5e9 f2_3=2.46e9 f2_4=2.44e9 f2_5=2.42e9 f2_6=2.4e9
+ f3_0=2.3e9 f3_1=2.32e9 f3_2=2.34e9 f3_3=2.36e9 f3_4=2.4e9 f3_5=2.45e9 f3_6=2.5e9
+ tau=8e-9 t_supply=50e-9 vdd_nom=1.6 )
