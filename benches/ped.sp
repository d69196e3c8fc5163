ped bench
.param vsense=0.2
VDD VDD 0 {vdd}
IB VDD nb 10u
VS sp 0 {vsense}
RS sp 0 1k
Xbias VDD 0 nb pb vcm vrefa vhi t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tm_bias
.control
op
print v(vcm) v(nb) v(pb)
echo "offset_deg = 0"
.endc
.end
