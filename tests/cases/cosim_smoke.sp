Encoder d_cosim smoke test

* Six codes of 10 ns each: 0, 7, 8, 15, 11 with comparator 9 low,
* and 3 with comparator 10 high

.param vdd = 1.8
Vref vref 0 {vdd}

.subckt comparator_rails t tb s0=0 s1=0 s2=0 s3=0 s4=0 s5=0
Vt t 0 PWL(0 {s0*vdd}
+ 9.95n {s0*vdd} 10.05n {s1*vdd} 19.95n {s1*vdd} 20.05n {s2*vdd}
+ 29.95n {s2*vdd} 30.05n {s3*vdd} 39.95n {s3*vdd} 40.05n {s4*vdd}
+ 49.95n {s4*vdd} 50.05n {s5*vdd})
Vtb tb 0 PWL(0 {(1-s0)*vdd}
+ 9.95n {(1-s0)*vdd} 10.05n {(1-s1)*vdd} 19.95n {(1-s1)*vdd} 20.05n {(1-s2)*vdd}
+ 29.95n {(1-s2)*vdd} 30.05n {(1-s3)*vdd} 39.95n {(1-s3)*vdd} 40.05n {(1-s4)*vdd}
+ 49.95n {(1-s4)*vdd} 50.05n {(1-s5)*vdd})
.ends

* Comparator outputs
X1  t1  tb1  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=1
X2  t2  tb2  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=1
X3  t3  tb3  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=1
X4  t4  tb4  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=0
X5  t5  tb5  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=0
X6  t6  tb6  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=0
X7  t7  tb7  comparator_rails s0=0 s1=1 s2=1 s3=1 s4=1 s5=0
X8  t8  tb8  comparator_rails s0=0 s1=0 s2=1 s3=1 s4=1 s5=0
X9  t9  tb9  comparator_rails s0=0 s1=0 s2=0 s3=1 s4=0 s5=0
X10 t10 tb10 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=1 s5=1
X11 t11 tb11 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=1 s5=0
X12 t12 tb12 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=0 s5=0
X13 t13 tb13 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=0 s5=0
X14 t14 tb14 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=0 s5=0
X15 t15 tb15 comparator_rails s0=0 s1=0 s2=0 s3=1 s4=0 s5=0

* Strobe, rising 3 ns into each code window, so D takes the code of its window
Vclk clk 0 PULSE(0 {vdd} 3n 50p 50p 5n 10n)

* Bridges and the encoder.
* d_cosim takes the bits of a vector MSB first, so the list runs from
* tin[30] (clk) down to tin[0] (t1), and from d[3] down to d[0].
.model rail_bit adc_bridge in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=10p fall_delay=10p
.model code_level dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder_cosim.so" delay=10p

Abits [t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk]
+ [t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d t14_d t15_d
+ tb1_d tb2_d tb3_d tb4_d tb5_d tb6_d tb7_d tb8_d tb9_d tb10_d tb11_d tb12_d tb13_d tb14_d tb15_d clk_d]
+ rail_bit
Aenc [clk_d tb15_d tb14_d tb13_d tb12_d tb11_d tb10_d tb9_d tb8_d tb7_d tb6_d tb5_d tb4_d tb3_d tb2_d tb1_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [d3_d d2_d d1_d d0_d] encoder_model
Alevels [d0_d d1_d d2_d d3_d] [d0 d1 d2 d3] code_level

.control
set num_threads=1
tran 10p 60n
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3)) / v(vref)
meas tran code_0 find code at=9n
meas tran code_1 find code at=19n
meas tran code_2 find code at=29n
meas tran code_3 find code at=39n
meas tran code_4 find code at=49n
meas tran code_5 find code at=59n
.endc

.end
