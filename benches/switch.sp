bootstrap and reference switch on-resistance
.param vdd=1.2
.options num_threads=1 method=gear reltol=1e-4

* supplies and clock
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vck ckx 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
vckb ckbx 0 pulse({vdd} 0 10n 200p 200p 49.8n 100n)
rck ckx ck 50
rckb ckbx ckb 50

* in = 300 mV, all fingers and one finger, test current stepped in the fourth on phase
vina300 ina300x 0 0.3
rina300 ina300x ina300 50
xall300 ck ckb ina300 oa300 oa300 oa300 oa300 oa300 oa300 oa300 oa300 vddb 0 bootstrap
ialla300 oa300 0 pulse(0 16u 335n 200p 200p 1u 1u)
vino300 ino300x 0 0.3
rino300 ino300x ino300 50
xone300 ck ckb ino300 oo300 of300_1 of300_2 of300_3 of300_4 of300_5 of300_6 of300_7 vddb 0 bootstrap
ione300 oo300 0 pulse(0 2u 335n 200p 200p 1u 1u)

* in = 450 mV, all fingers and one finger, test current stepped in the fourth on phase
vina450 ina450x 0 0.45
rina450 ina450x ina450 50
xall450 ck ckb ina450 oa450 oa450 oa450 oa450 oa450 oa450 oa450 oa450 vddb 0 bootstrap
ialla450 oa450 0 pulse(0 16u 335n 200p 200p 1u 1u)
vino450 ino450x 0 0.45
rino450 ino450x ino450 50
xone450 ck ckb ino450 oo450 of450_1 of450_2 of450_3 of450_4 of450_5 of450_6 of450_7 vddb 0 bootstrap
ione450 oo450 0 pulse(0 2u 335n 200p 200p 1u 1u)

* in = 600 mV, all fingers and one finger, test current stepped in the fourth on phase
vina600 ina600x 0 0.6
rina600 ina600x ina600 50
xall600 ck ckb ina600 oa600 oa600 oa600 oa600 oa600 oa600 oa600 oa600 vddb 0 bootstrap
ialla600 oa600 0 pulse(0 16u 335n 200p 200p 1u 1u)
vino600 ino600x 0 0.6
rino600 ino600x ino600 50
xone600 ck ckb ino600 oo600 of600_1 of600_2 of600_3 of600_4 of600_5 of600_6 of600_7 vddb 0 bootstrap
ione600 oo600 0 pulse(0 2u 335n 200p 200p 1u 1u)

* in = 750 mV, all fingers and one finger, test current stepped in the fourth on phase
vina750 ina750x 0 0.75
rina750 ina750x ina750 50
xall750 ck ckb ina750 oa750 oa750 oa750 oa750 oa750 oa750 oa750 oa750 vddb 0 bootstrap
ialla750 oa750 0 pulse(0 16u 335n 200p 200p 1u 1u)
vino750 ino750x 0 0.75
rino750 ino750x ino750 50
xone750 ck ckb ino750 oo750 of750_1 of750_2 of750_3 of750_4 of750_5 of750_6 of750_7 vddb 0 bootstrap
ione750 oo750 0 pulse(0 2u 335n 200p 200p 1u 1u)

* in = 900 mV, all fingers and one finger, test current stepped in the fourth on phase
vina900 ina900x 0 0.9
rina900 ina900x ina900 50
xall900 ck ckb ina900 oa900 oa900 oa900 oa900 oa900 oa900 oa900 oa900 vddb 0 bootstrap
ialla900 oa900 0 pulse(0 16u 335n 200p 200p 1u 1u)
vino900 ino900x 0 0.9
rino900 ino900x ino900 50
xone900 ck ckb ino900 oo900 of900_1 of900_2 of900_3 of900_4 of900_5 of900_6 of900_7 vddb 0 bootstrap
ione900 oo900 0 pulse(0 2u 335n 200p 200p 1u 1u)

* reference switches, all bits set so u1ap sits on VREFP and u1an on VREFN
* while ck is high, which stands in for p2 here
vrefp vrefpx 0 0.85
rrefp vrefpx vrefp 10
vrefn vrefnx 0 0.35
rrefn vrefnx vrefn 10
xsw vdd vdd vdd vdd vdd vdd 0 ckb ck ck ckb vrefp vrefn up1 b1 b2 b3 b4 b5 un1 b6 b7 b8 b9 b10
+ q1 q2 q3 q4 modeq modeqb vdd 0 mdacswitch
iup up1 0 pulse(0 10u 335n 200p 200p 1u 1u)
iun 0 un1 pulse(0 10u 335n 200p 200p 1u 1u)

.tran 20p 350n
.control
set num_threads=1
save vdd ck ina300 oa300 ino300 oo300 ina450 oa450 ino450 oo450 ina600 oa600 ino600 oo600 ina750 oa750 ino750 oo750 ina900 oa900 ino900 oo900 xall600.gate i(vina600) i(vina900) i(vddb) vrefp vrefn up1 un1
run
meas tran vsupply avg v(vdd) from=1n to=300n
let failed = 0

* on-resistance from the drop before and after the current step
let worst = 0
let worst_one = 0
foreach level 300 450 600 750 900
  let drop_all = v(ina$level) - v(oa$level)
  let drop_one = v(ino$level) - v(oo$level)
  let before_all = -10
  let after_all = -10
  let before_one = -10
  let after_one = -10
  meas tran before_all avg drop_all from=325n to=330n
  meas tran after_all avg drop_all from=343n to=348n
  meas tran before_one avg drop_one from=325n to=330n
  meas tran after_one avg drop_one from=343n to=348n
  if (before_all > -10) & (after_all > -10) & (before_one > -10) & (after_one > -10)
    let r_all = (after_all - before_all) / 16u
    let r_one = (after_one - before_one) / 2u
    echo ron_all_$level = $&r_all
    echo ron_one_$level = $&r_one
    if r_all > worst
      let worst = r_all
    end
    if r_one > worst_one
      let worst_one = r_one
    end
  else
    let failed = failed + 1
  end
end
if failed = 0
  echo ron_max_ohm = $&worst
  echo ron_one_max_ohm = $&worst_one
end

* gate settling and charge drawn from in at turn-on, gate at 0.3 V over in after turn-off
let ton = -1
let lifted = -1
let tset = -1
let tset99 = -1
meas tran ton when v(ck)=0.6 rise=4
let lift = v(xall600.gate) - v(ina600)
meas tran lifted find lift at=330n
meas tran tset when lift=0.9*lifted rise=4
meas tran tset99 when lift=0.99*lifted rise=4
meas tran qin integ i(vina600) from=309n to=315n
let toff = -1
let topen = -1
meas tran toff when v(ck)=0.6 fall=3
meas tran topen when lift=0.3 fall=3
if (ton > 0) & (lifted > 0) & (tset > 0) & (tset99 > 0) & (toff > 0) & (topen > 0)
  let tgateoff = (topen - toff) * 1e9
  echo gate_off_ns = $&tgateoff
  let tgate = (tset - ton) * 1e9
  let tgate99 = (tset99 - ton) * 1e9
  let qfc = -qin * 1e15
  echo gate_lift_v = $&lifted
  echo gate_settle_ns = $&tgate
  echo gate_settle_99_ns = $&tgate99
  echo turn_on_charge_fc = $&qfc
end

* supply power per bootstrap
meas tran iboot avg i(vddb) from=210n to=310n
let pboot = -iboot * vsupply * 1e6 / 10
echo power_uw = $&pboot

* reference switches
let drop_p = v(vrefp) - v(up1)
let drop_n = v(un1) - v(vrefn)
let before_p = -10
let after_p = -10
let before_n = -10
let after_n = -10
meas tran before_p avg drop_p from=325n to=330n
meas tran after_p avg drop_p from=343n to=348n
meas tran before_n avg drop_n from=325n to=330n
meas tran after_n avg drop_n from=343n to=348n
if (before_p > -10) & (after_p > -10) & (before_n > -10) & (after_n > -10)
  let rp = (after_p - before_p) / 10u
  let rn = (after_n - before_n) / 10u
  echo ron_vrefp_ohm = $&rp
  echo ron_vrefn_ohm = $&rn
end

* leakage from in while off, at in = 0.9 V with the clock low
op
let ioff = -i(vina900) * 1e9
echo off_current_na = $&ioff
.endc
.end
