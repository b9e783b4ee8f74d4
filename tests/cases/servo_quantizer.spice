* Ideal comparators for the servo tests

* Comparator k decides 1 above (k - 8 + offsetk) LSB, with no delay. The servo changes the level
* only after the DAC's edge, so the rails stand still from each sampling edge to the strobe.
.subckt servo_quantizer level t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 lsb=0.0375
+ offset1=0 offset2=0 offset3=0 offset4=0 offset5=0 offset6=0 offset7=0 offset8=0
+ offset9=0 offset10=0 offset11=0 offset12=0 offset13=0 offset14=0 offset15=0
bt1 t1 0 v = {vdd} * u(v(level) - (-7 + offset1) * lsb)
btb1 tb1 0 v = {vdd} - v(t1)
bt2 t2 0 v = {vdd} * u(v(level) - (-6 + offset2) * lsb)
btb2 tb2 0 v = {vdd} - v(t2)
bt3 t3 0 v = {vdd} * u(v(level) - (-5 + offset3) * lsb)
btb3 tb3 0 v = {vdd} - v(t3)
bt4 t4 0 v = {vdd} * u(v(level) - (-4 + offset4) * lsb)
btb4 tb4 0 v = {vdd} - v(t4)
bt5 t5 0 v = {vdd} * u(v(level) - (-3 + offset5) * lsb)
btb5 tb5 0 v = {vdd} - v(t5)
bt6 t6 0 v = {vdd} * u(v(level) - (-2 + offset6) * lsb)
btb6 tb6 0 v = {vdd} - v(t6)
bt7 t7 0 v = {vdd} * u(v(level) - (-1 + offset7) * lsb)
btb7 tb7 0 v = {vdd} - v(t7)
bt8 t8 0 v = {vdd} * u(v(level) - (0 + offset8) * lsb)
btb8 tb8 0 v = {vdd} - v(t8)
bt9 t9 0 v = {vdd} * u(v(level) - (1 + offset9) * lsb)
btb9 tb9 0 v = {vdd} - v(t9)
bt10 t10 0 v = {vdd} * u(v(level) - (2 + offset10) * lsb)
btb10 tb10 0 v = {vdd} - v(t10)
bt11 t11 0 v = {vdd} * u(v(level) - (3 + offset11) * lsb)
btb11 tb11 0 v = {vdd} - v(t11)
bt12 t12 0 v = {vdd} * u(v(level) - (4 + offset12) * lsb)
btb12 tb12 0 v = {vdd} - v(t12)
bt13 t13 0 v = {vdd} * u(v(level) - (5 + offset13) * lsb)
btb13 tb13 0 v = {vdd} - v(t13)
bt14 t14 0 v = {vdd} * u(v(level) - (6 + offset14) * lsb)
btb14 tb14 0 v = {vdd} - v(t14)
bt15 t15 0 v = {vdd} * u(v(level) - (7 + offset15) * lsb)
btb15 tb15 0 v = {vdd} - v(t15)
.ends servo_quantizer
