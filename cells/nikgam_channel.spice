.include nikgam_string.spice
.include nikgam_switch.spice
.include nikgam_buffer.spice
.include nikgam_bias.spice
.include nikgam_iface.spice

.subckt nikgam_channel d0 d1 d2 d3 d4 d5 test_en pd vhigh vlow out test vddl vdda vss

xstring vlow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vhigh vss nikgam_string

xswitch vlow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vhigh sel
+ a0 a1 a2 a3 a4 a5 a0b a1b a2b a3b a4b a5b sen cen vdda vss nikgam_switch

xiface d0 d1 d2 d3 d4 d5 test_en pd
+ a0 a1 a2 a3 a4 a5 a0b a1b a2b a3b a4b a5b sen cen pda pdna awake sel test vddl vdda vss nikgam_iface

xbias ibn ibp pda pdna vdda vss nikgam_bias

* unity gain, out parked at t0 in power-down
xbuffer sel out out ibn ibp vlow pda pdna awake vdda vss nikgam_buffer

.ends nikgam_channel
