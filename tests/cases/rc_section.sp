* one RC section of 1 kohm and 100 fF, for the hand check of the measurement
* The input ramp lasts 0.1 ps, so the response is a step's to well under 0.1%.
.param vdd=1.8 slew=0.06p full=0.1p t1=1p t2=1.2n cload=100f
.param lo_a=0 hi_a=1.8
v_a a 0 pwl(0 {lo_a} {t1} {lo_a} {t1+full} {hi_a} {t2} {hi_a} {t2+full} {lo_a})
r1 a y 1k
c1 y 0 {cload}
.tran 0.05p 2.4n
.end
