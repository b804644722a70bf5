nikgam model: tap-to-sel resistance and switch capacitance at sel of every code

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdda 1
vhigh_source vhigh_drive 0 2.7
rhigh vhigh_drive vhigh 100
vlow_source vlow_drive 0 0.3
rlow vlow_drive vlow 100

* level-shifted code as the interface drives it, set by the loop below
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
vn0 a0b 0 {vdd}
vn1 a1b 0 {vdd}
vn2 a2b 0 {vdd}
vn3 a3b 0 {vdd}
vn4 a4b 0 {vdd}
vn5 a5b 0 {vdd}

xstring vlow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vhigh 0 nikgam_string
xswitch vlow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vhigh sel
+ a0 a1 a2 a3 a4 a5 a0b a1b a2b a3b a4b a5b vdda vdda vdda 0 nikgam_switch

* probe current into sel
isel 0 sel dc 0 ac 1

* the buffer input is measured on its own, because with the buffer here every code needs a slow gmin-stepped operating point
.options klu
* ac solves its own operating point first; keepopinfo keeps it as a plot, so one solve per code
* serves both files (with a separate op before ac the deck took 39 s at ss_cold, against 25 s)
.options keepopinfo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* each code's bits set by alter, so the circuit is parsed once
* only sel is kept, and each code's plots are dropped once written, because 64 growing op and ac
* plots tripled the deck's time
save v(sel)
let high = @vn0[dc]
let index = 0
while index < 64
  let rest = index
  let place = 0
  while place < 6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = high * bit
    let inverse = high - level
    alter va$&place dc = $&level
    alter vn$&place dc = $&inverse
    let place = place + 1
  end
  ac dec 1 1 100k
  wrdata switch_ac_$&index v(sel)
  setplot previous
  wrdata switch_op_$&index v(sel)
  destroy all
  let index = index + 1
end
.endc
.end
