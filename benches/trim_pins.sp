* Trim pins

* Each pin is set by a parameter tK_B (path K, bit B), 0 or 1, and moves to uK_B at tcode.
* The trim bench uses the change to fold its calibration codes into one run.
.param tcode=1
.param t0_0=0 t0_1=0 t0_2=0 t0_3=0 t0_4=0 t0_5=0 t0_6=0 t1_0=0 t1_1=0 t1_2=0 t1_3=0 t1_4=0 t1_5=0 t1_6=0 t2_0=0 t2_1=0 t2_2=0 t2_3=0 t2_4=0 t2_5=0 t2_6=0 t3_0=0 t3_1=0 t3_2=0 t3_3=0 t3_4=0 t3_5=0 t3_6=0
.param t4_0=0 t4_1=0 t4_2=0 t4_3=0 t4_4=0 t4_5=0 t4_6=0 t5_0=0 t5_1=0 t5_2=0 t5_3=0 t5_4=0 t5_5=0 t5_6=0 t6_0=0 t6_1=0 t6_2=0 t6_3=0 t6_4=0 t6_5=0 t6_6=0 t7_0=0 t7_1=0 t7_2=0 t7_3=0 t7_4=0 t7_5=0 t7_6=0
.param u0_0=0 u0_1=0 u0_2=0 u0_3=0 u0_4=0 u0_5=0 u0_6=0 u1_0=0 u1_1=0 u1_2=0 u1_3=0 u1_4=0 u1_5=0 u1_6=0 u2_0=0 u2_1=0 u2_2=0 u2_3=0 u2_4=0 u2_5=0 u2_6=0 u3_0=0 u3_1=0 u3_2=0 u3_3=0 u3_4=0 u3_5=0 u3_6=0
.param u4_0=0 u4_1=0 u4_2=0 u4_3=0 u4_4=0 u4_5=0 u4_6=0 u5_0=0 u5_1=0 u5_2=0 u5_3=0 u5_4=0 u5_5=0 u5_6=0 u6_0=0 u6_1=0 u6_2=0 u6_3=0 u6_4=0 u6_5=0 u6_6=0 u7_0=0 u7_1=0 u7_2=0 u7_3=0 u7_4=0 u7_5=0 u7_6=0
vt0_0 t0_0 0 pwl(0 {t0_0*vdd} {tcode} {t0_0*vdd} {tcode+1e-10} {u0_0*vdd})
vt0_1 t0_1 0 pwl(0 {t0_1*vdd} {tcode} {t0_1*vdd} {tcode+1e-10} {u0_1*vdd})
vt0_2 t0_2 0 pwl(0 {t0_2*vdd} {tcode} {t0_2*vdd} {tcode+1e-10} {u0_2*vdd})
vt0_3 t0_3 0 pwl(0 {t0_3*vdd} {tcode} {t0_3*vdd} {tcode+1e-10} {u0_3*vdd})
vt0_4 t0_4 0 pwl(0 {t0_4*vdd} {tcode} {t0_4*vdd} {tcode+1e-10} {u0_4*vdd})
vt0_5 t0_5 0 pwl(0 {t0_5*vdd} {tcode} {t0_5*vdd} {tcode+1e-10} {u0_5*vdd})
vt0_6 t0_6 0 pwl(0 {t0_6*vdd} {tcode} {t0_6*vdd} {tcode+1e-10} {u0_6*vdd})
vt1_0 t1_0 0 pwl(0 {t1_0*vdd} {tcode} {t1_0*vdd} {tcode+1e-10} {u1_0*vdd})
vt1_1 t1_1 0 pwl(0 {t1_1*vdd} {tcode} {t1_1*vdd} {tcode+1e-10} {u1_1*vdd})
vt1_2 t1_2 0 pwl(0 {t1_2*vdd} {tcode} {t1_2*vdd} {tcode+1e-10} {u1_2*vdd})
vt1_3 t1_3 0 pwl(0 {t1_3*vdd} {tcode} {t1_3*vdd} {tcode+1e-10} {u1_3*vdd})
vt1_4 t1_4 0 pwl(0 {t1_4*vdd} {tcode} {t1_4*vdd} {tcode+1e-10} {u1_4*vdd})
vt1_5 t1_5 0 pwl(0 {t1_5*vdd} {tcode} {t1_5*vdd} {tcode+1e-10} {u1_5*vdd})
vt1_6 t1_6 0 pwl(0 {t1_6*vdd} {tcode} {t1_6*vdd} {tcode+1e-10} {u1_6*vdd})
vt2_0 t2_0 0 pwl(0 {t2_0*vdd} {tcode} {t2_0*vdd} {tcode+1e-10} {u2_0*vdd})
vt2_1 t2_1 0 pwl(0 {t2_1*vdd} {tcode} {t2_1*vdd} {tcode+1e-10} {u2_1*vdd})
vt2_2 t2_2 0 pwl(0 {t2_2*vdd} {tcode} {t2_2*vdd} {tcode+1e-10} {u2_2*vdd})
vt2_3 t2_3 0 pwl(0 {t2_3*vdd} {tcode} {t2_3*vdd} {tcode+1e-10} {u2_3*vdd})
vt2_4 t2_4 0 pwl(0 {t2_4*vdd} {tcode} {t2_4*vdd} {tcode+1e-10} {u2_4*vdd})
vt2_5 t2_5 0 pwl(0 {t2_5*vdd} {tcode} {t2_5*vdd} {tcode+1e-10} {u2_5*vdd})
vt2_6 t2_6 0 pwl(0 {t2_6*vdd} {tcode} {t2_6*vdd} {tcode+1e-10} {u2_6*vdd})
vt3_0 t3_0 0 pwl(0 {t3_0*vdd} {tcode} {t3_0*vdd} {tcode+1e-10} {u3_0*vdd})
vt3_1 t3_1 0 pwl(0 {t3_1*vdd} {tcode} {t3_1*vdd} {tcode+1e-10} {u3_1*vdd})
vt3_2 t3_2 0 pwl(0 {t3_2*vdd} {tcode} {t3_2*vdd} {tcode+1e-10} {u3_2*vdd})
vt3_3 t3_3 0 pwl(0 {t3_3*vdd} {tcode} {t3_3*vdd} {tcode+1e-10} {u3_3*vdd})
vt3_4 t3_4 0 pwl(0 {t3_4*vdd} {tcode} {t3_4*vdd} {tcode+1e-10} {u3_4*vdd})
vt3_5 t3_5 0 pwl(0 {t3_5*vdd} {tcode} {t3_5*vdd} {tcode+1e-10} {u3_5*vdd})
vt3_6 t3_6 0 pwl(0 {t3_6*vdd} {tcode} {t3_6*vdd} {tcode+1e-10} {u3_6*vdd})
vt4_0 t4_0 0 pwl(0 {t4_0*vdd} {tcode} {t4_0*vdd} {tcode+1e-10} {u4_0*vdd})
vt4_1 t4_1 0 pwl(0 {t4_1*vdd} {tcode} {t4_1*vdd} {tcode+1e-10} {u4_1*vdd})
vt4_2 t4_2 0 pwl(0 {t4_2*vdd} {tcode} {t4_2*vdd} {tcode+1e-10} {u4_2*vdd})
vt4_3 t4_3 0 pwl(0 {t4_3*vdd} {tcode} {t4_3*vdd} {tcode+1e-10} {u4_3*vdd})
vt4_4 t4_4 0 pwl(0 {t4_4*vdd} {tcode} {t4_4*vdd} {tcode+1e-10} {u4_4*vdd})
vt4_5 t4_5 0 pwl(0 {t4_5*vdd} {tcode} {t4_5*vdd} {tcode+1e-10} {u4_5*vdd})
vt4_6 t4_6 0 pwl(0 {t4_6*vdd} {tcode} {t4_6*vdd} {tcode+1e-10} {u4_6*vdd})
vt5_0 t5_0 0 pwl(0 {t5_0*vdd} {tcode} {t5_0*vdd} {tcode+1e-10} {u5_0*vdd})
vt5_1 t5_1 0 pwl(0 {t5_1*vdd} {tcode} {t5_1*vdd} {tcode+1e-10} {u5_1*vdd})
vt5_2 t5_2 0 pwl(0 {t5_2*vdd} {tcode} {t5_2*vdd} {tcode+1e-10} {u5_2*vdd})
vt5_3 t5_3 0 pwl(0 {t5_3*vdd} {tcode} {t5_3*vdd} {tcode+1e-10} {u5_3*vdd})
vt5_4 t5_4 0 pwl(0 {t5_4*vdd} {tcode} {t5_4*vdd} {tcode+1e-10} {u5_4*vdd})
vt5_5 t5_5 0 pwl(0 {t5_5*vdd} {tcode} {t5_5*vdd} {tcode+1e-10} {u5_5*vdd})
vt5_6 t5_6 0 pwl(0 {t5_6*vdd} {tcode} {t5_6*vdd} {tcode+1e-10} {u5_6*vdd})
vt6_0 t6_0 0 pwl(0 {t6_0*vdd} {tcode} {t6_0*vdd} {tcode+1e-10} {u6_0*vdd})
vt6_1 t6_1 0 pwl(0 {t6_1*vdd} {tcode} {t6_1*vdd} {tcode+1e-10} {u6_1*vdd})
vt6_2 t6_2 0 pwl(0 {t6_2*vdd} {tcode} {t6_2*vdd} {tcode+1e-10} {u6_2*vdd})
vt6_3 t6_3 0 pwl(0 {t6_3*vdd} {tcode} {t6_3*vdd} {tcode+1e-10} {u6_3*vdd})
vt6_4 t6_4 0 pwl(0 {t6_4*vdd} {tcode} {t6_4*vdd} {tcode+1e-10} {u6_4*vdd})
vt6_5 t6_5 0 pwl(0 {t6_5*vdd} {tcode} {t6_5*vdd} {tcode+1e-10} {u6_5*vdd})
vt6_6 t6_6 0 pwl(0 {t6_6*vdd} {tcode} {t6_6*vdd} {tcode+1e-10} {u6_6*vdd})
vt7_0 t7_0 0 pwl(0 {t7_0*vdd} {tcode} {t7_0*vdd} {tcode+1e-10} {u7_0*vdd})
vt7_1 t7_1 0 pwl(0 {t7_1*vdd} {tcode} {t7_1*vdd} {tcode+1e-10} {u7_1*vdd})
vt7_2 t7_2 0 pwl(0 {t7_2*vdd} {tcode} {t7_2*vdd} {tcode+1e-10} {u7_2*vdd})
vt7_3 t7_3 0 pwl(0 {t7_3*vdd} {tcode} {t7_3*vdd} {tcode+1e-10} {u7_3*vdd})
vt7_4 t7_4 0 pwl(0 {t7_4*vdd} {tcode} {t7_4*vdd} {tcode+1e-10} {u7_4*vdd})
vt7_5 t7_5 0 pwl(0 {t7_5*vdd} {tcode} {t7_5*vdd} {tcode+1e-10} {u7_5*vdd})
vt7_6 t7_6 0 pwl(0 {t7_6*vdd} {tcode} {t7_6*vdd} {tcode+1e-10} {u7_6*vdd})
