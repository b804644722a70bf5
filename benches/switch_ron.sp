nikgam switch array tap-to-sel resistance
.include ../cells/nikgam_switch.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vss 1

* swept common level and the selected code
vcommon common 0 1.5
vcode code 0 0

* address at the vdda level, the bits of v(code)
.func bit(code, weight) = floor((code + 0.5)/weight) - 2*floor((code + 0.5)/(2*weight))
ba0 a0 0 v = v(vdda)*bit(v(code), 1)
ba0b a0b 0 v = v(vdda)*(1 - bit(v(code), 1))
ba1 a1 0 v = v(vdda)*bit(v(code), 2)
ba1b a1b 0 v = v(vdda)*(1 - bit(v(code), 2))
ba2 a2 0 v = v(vdda)*bit(v(code), 4)
ba2b a2b 0 v = v(vdda)*(1 - bit(v(code), 4))
ba3 a3 0 v = v(vdda)*bit(v(code), 8)
ba3b a3b 0 v = v(vdda)*(1 - bit(v(code), 8))
ba4 a4 0 v = v(vdda)*bit(v(code), 16)
ba4b a4b 0 v = v(vdda)*(1 - bit(v(code), 16))
ba5 a5 0 v = v(vdda)*bit(v(code), 32)
ba5b a5b 0 v = v(vdda)*(1 - bit(v(code), 32))

* the selected tap at the common level, every other tap 50 mV above it
.func other(code, tap) = min(1, abs(code - tap))
btap0 t0 0 v = v(common) + 0.05*other(v(code), 0)
btap1 t1 0 v = v(common) + 0.05*other(v(code), 1)
btap2 t2 0 v = v(common) + 0.05*other(v(code), 2)
btap3 t3 0 v = v(common) + 0.05*other(v(code), 3)
btap4 t4 0 v = v(common) + 0.05*other(v(code), 4)
btap5 t5 0 v = v(common) + 0.05*other(v(code), 5)
btap6 t6 0 v = v(common) + 0.05*other(v(code), 6)
btap7 t7 0 v = v(common) + 0.05*other(v(code), 7)
btap8 t8 0 v = v(common) + 0.05*other(v(code), 8)
btap9 t9 0 v = v(common) + 0.05*other(v(code), 9)
btap10 t10 0 v = v(common) + 0.05*other(v(code), 10)
btap11 t11 0 v = v(common) + 0.05*other(v(code), 11)
btap12 t12 0 v = v(common) + 0.05*other(v(code), 12)
btap13 t13 0 v = v(common) + 0.05*other(v(code), 13)
btap14 t14 0 v = v(common) + 0.05*other(v(code), 14)
btap15 t15 0 v = v(common) + 0.05*other(v(code), 15)
btap16 t16 0 v = v(common) + 0.05*other(v(code), 16)
btap17 t17 0 v = v(common) + 0.05*other(v(code), 17)
btap18 t18 0 v = v(common) + 0.05*other(v(code), 18)
btap19 t19 0 v = v(common) + 0.05*other(v(code), 19)
btap20 t20 0 v = v(common) + 0.05*other(v(code), 20)
btap21 t21 0 v = v(common) + 0.05*other(v(code), 21)
btap22 t22 0 v = v(common) + 0.05*other(v(code), 22)
btap23 t23 0 v = v(common) + 0.05*other(v(code), 23)
btap24 t24 0 v = v(common) + 0.05*other(v(code), 24)
btap25 t25 0 v = v(common) + 0.05*other(v(code), 25)
btap26 t26 0 v = v(common) + 0.05*other(v(code), 26)
btap27 t27 0 v = v(common) + 0.05*other(v(code), 27)
btap28 t28 0 v = v(common) + 0.05*other(v(code), 28)
btap29 t29 0 v = v(common) + 0.05*other(v(code), 29)
btap30 t30 0 v = v(common) + 0.05*other(v(code), 30)
btap31 t31 0 v = v(common) + 0.05*other(v(code), 31)
btap32 t32 0 v = v(common) + 0.05*other(v(code), 32)
btap33 t33 0 v = v(common) + 0.05*other(v(code), 33)
btap34 t34 0 v = v(common) + 0.05*other(v(code), 34)
btap35 t35 0 v = v(common) + 0.05*other(v(code), 35)
btap36 t36 0 v = v(common) + 0.05*other(v(code), 36)
btap37 t37 0 v = v(common) + 0.05*other(v(code), 37)
btap38 t38 0 v = v(common) + 0.05*other(v(code), 38)
btap39 t39 0 v = v(common) + 0.05*other(v(code), 39)
btap40 t40 0 v = v(common) + 0.05*other(v(code), 40)
btap41 t41 0 v = v(common) + 0.05*other(v(code), 41)
btap42 t42 0 v = v(common) + 0.05*other(v(code), 42)
btap43 t43 0 v = v(common) + 0.05*other(v(code), 43)
btap44 t44 0 v = v(common) + 0.05*other(v(code), 44)
btap45 t45 0 v = v(common) + 0.05*other(v(code), 45)
btap46 t46 0 v = v(common) + 0.05*other(v(code), 46)
btap47 t47 0 v = v(common) + 0.05*other(v(code), 47)
btap48 t48 0 v = v(common) + 0.05*other(v(code), 48)
btap49 t49 0 v = v(common) + 0.05*other(v(code), 49)
btap50 t50 0 v = v(common) + 0.05*other(v(code), 50)
btap51 t51 0 v = v(common) + 0.05*other(v(code), 51)
btap52 t52 0 v = v(common) + 0.05*other(v(code), 52)
btap53 t53 0 v = v(common) + 0.05*other(v(code), 53)
btap54 t54 0 v = v(common) + 0.05*other(v(code), 54)
btap55 t55 0 v = v(common) + 0.05*other(v(code), 55)
btap56 t56 0 v = v(common) + 0.05*other(v(code), 56)
btap57 t57 0 v = v(common) + 0.05*other(v(code), 57)
btap58 t58 0 v = v(common) + 0.05*other(v(code), 58)
btap59 t59 0 v = v(common) + 0.05*other(v(code), 59)
btap60 t60 0 v = v(common) + 0.05*other(v(code), 60)
btap61 t61 0 v = v(common) + 0.05*other(v(code), 61)
btap62 t62 0 v = v(common) + 0.05*other(v(code), 62)
btap63 t63 0 v = v(common) + 0.05*other(v(code), 63)

xswitch t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sel a0 a1 a2 a3 a4 a5 a0b a1b a2b a3b a4b a5b vdda vdda vdda vss nikgam_switch

* test current into sel through an ammeter
* 1 uA drops under 10 mV across the worst path, so the gates keep their zero-current bias and
* the peak reads 0.2% under its small-signal value.
itest 0 probe dc 0
vprobe probe sel 0

* An idle event-driven instance puts ngspice's dc sweep on its warm-started path. In the kit's
* HSPICE mode every point otherwise starts cold, which makes the run ten times longer.
awarm warm_in warm_out warm
.model warm d_buffer(rise_delay=1n fall_delay=1n input_load=0)

* The resistance is the difference of two solutions about 10 mV apart, so the Newton tolerance is
* tightened to keep its noise under 0.1%. bypass skips the decoder devices, whose terminals do not
* move while one code's levels are swept (7 nV on sel, a fifth off the run's time at tt).
.options reltol=1e-7 bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(sel) v(code) i(vprobe)

* the idle sweep finds the codes on a wrong tap and the sub-uV leakage offset of sel, which varies
* slowly with level, so 0.3 V steps serve; the post interpolates it onto the loaded levels
dc vcommon 0.3 2.7 0.3 vcode 0 63 1
wrdata sel_idle.txt v(code) v(sel) i(vprobe)

alter itest dc = 1u
* 50 mV steps read the sharp peak at ss_cold about 1% low
dc vcommon 0.3 2.7 0.05 vcode 0 63 1
wrdata sel_loaded.txt v(code) v(sel) i(vprobe)
.endc

.end
