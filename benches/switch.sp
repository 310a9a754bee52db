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

* test current, stepped in the fourth on phase

* all fingers, in = 300 mV
vina300 ina300x 0 0.3
rina300 ina300x ina300 50
xall300 ck ckb ina300 oa300 oa300 oa300 oa300 oa300 oa300 oa300 oa300 vddb 0 bootstrap
ialla300 oa300 0 pulse(0 16u 335n 200p 200p 1u 1u)

* one finger, in = 300 mV
vino300 ino300x 0 0.3
rino300 ino300x ino300 50
xone300 ck ckb ino300 oo300 of300_1 of300_2 of300_3 of300_4 of300_5 of300_6 of300_7 vddb 0 bootstrap
ione300 oo300 0 pulse(0 2u 335n 200p 200p 1u 1u)

* all fingers, in = 450 mV
vina450 ina450x 0 0.45
rina450 ina450x ina450 50
xall450 ck ckb ina450 oa450 oa450 oa450 oa450 oa450 oa450 oa450 oa450 vddb 0 bootstrap
ialla450 oa450 0 pulse(0 16u 335n 200p 200p 1u 1u)

* one finger, in = 450 mV
vino450 ino450x 0 0.45
rino450 ino450x ino450 50
xone450 ck ckb ino450 oo450 of450_1 of450_2 of450_3 of450_4 of450_5 of450_6 of450_7 vddb 0 bootstrap
ione450 oo450 0 pulse(0 2u 335n 200p 200p 1u 1u)

* all fingers, in = 600 mV
vina600 ina600x 0 0.6
rina600 ina600x ina600 50
xall600 ck ckb ina600 oa600 oa600 oa600 oa600 oa600 oa600 oa600 oa600 vddb 0 bootstrap
ialla600 oa600 0 pulse(0 16u 335n 200p 200p 1u 1u)

* one finger, in = 600 mV
vino600 ino600x 0 0.6
rino600 ino600x ino600 50
xone600 ck ckb ino600 oo600 of600_1 of600_2 of600_3 of600_4 of600_5 of600_6 of600_7 vddb 0 bootstrap
ione600 oo600 0 pulse(0 2u 335n 200p 200p 1u 1u)

* all fingers, in = 750 mV
vina750 ina750x 0 0.75
rina750 ina750x ina750 50
xall750 ck ckb ina750 oa750 oa750 oa750 oa750 oa750 oa750 oa750 oa750 vddb 0 bootstrap
ialla750 oa750 0 pulse(0 16u 335n 200p 200p 1u 1u)

* one finger, in = 750 mV
vino750 ino750x 0 0.75
rino750 ino750x ino750 50
xone750 ck ckb ino750 oo750 of750_1 of750_2 of750_3 of750_4 of750_5 of750_6 of750_7 vddb 0 bootstrap
ione750 oo750 0 pulse(0 2u 335n 200p 200p 1u 1u)

* all fingers, in = 900 mV
vina900 ina900x 0 0.9
rina900 ina900x ina900 50
xall900 ck ckb ina900 oa900 oa900 oa900 oa900 oa900 oa900 oa900 oa900 vddb 0 bootstrap
ialla900 oa900 0 pulse(0 16u 335n 200p 200p 1u 1u)

* one finger, in = 900 mV
vino900 ino900x 0 0.9
rino900 ino900x ino900 50
xone900 ck ckb ino900 oo900 of900_1 of900_2 of900_3 of900_4 of900_5 of900_6 of900_7 vddb 0 bootstrap
ione900 oo900 0 pulse(0 2u 335n 200p 200p 1u 1u)

* reference switches, all bits set so u1ap is on VREFP and u1an on VREFN in p2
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
save vdd ina300 oa300 ino300 oo300 ina450 oa450 ino450 oo450 ina600 oa600 ino600 oo600 ina750 oa750 ino750 oo750 ina900 oa900 ino900 oo900 xall600.gate xall600.bottom ck i(vina600) i(vina900) i(vddb) vrefp vrefn up1 un1
run
let worst = 0
let failed = 0
let v_all300 = v(ina300) - v(oa300)
meas tran d0_all300 avg v_all300 from=325n to=330n
meas tran d1_all300 avg v_all300 from=343n to=348n
if (d0_all300 > -1) & (d1_all300 > -1)
  let r = (d1_all300 - d0_all300) / 1.6e-05
  echo ron_all_300 = $&r
  if r > worst
    let worst = r
  end
else
  let failed = failed + 1
end
let v_all450 = v(ina450) - v(oa450)
meas tran d0_all450 avg v_all450 from=325n to=330n
meas tran d1_all450 avg v_all450 from=343n to=348n
if (d0_all450 > -1) & (d1_all450 > -1)
  let r = (d1_all450 - d0_all450) / 1.6e-05
  echo ron_all_450 = $&r
  if r > worst
    let worst = r
  end
else
  let failed = failed + 1
end
let v_all600 = v(ina600) - v(oa600)
meas tran d0_all600 avg v_all600 from=325n to=330n
meas tran d1_all600 avg v_all600 from=343n to=348n
if (d0_all600 > -1) & (d1_all600 > -1)
  let r = (d1_all600 - d0_all600) / 1.6e-05
  echo ron_all_600 = $&r
  if r > worst
    let worst = r
  end
else
  let failed = failed + 1
end
let v_all750 = v(ina750) - v(oa750)
meas tran d0_all750 avg v_all750 from=325n to=330n
meas tran d1_all750 avg v_all750 from=343n to=348n
if (d0_all750 > -1) & (d1_all750 > -1)
  let r = (d1_all750 - d0_all750) / 1.6e-05
  echo ron_all_750 = $&r
  if r > worst
    let worst = r
  end
else
  let failed = failed + 1
end
let v_all900 = v(ina900) - v(oa900)
meas tran d0_all900 avg v_all900 from=325n to=330n
meas tran d1_all900 avg v_all900 from=343n to=348n
if (d0_all900 > -1) & (d1_all900 > -1)
  let r = (d1_all900 - d0_all900) / 1.6e-05
  echo ron_all_900 = $&r
  if r > worst
    let worst = r
  end
else
  let failed = failed + 1
end
let v_one300 = v(ino300) - v(oo300)
meas tran d0_one300 avg v_one300 from=325n to=330n
meas tran d1_one300 avg v_one300 from=343n to=348n
if (d0_one300 > -1) & (d1_one300 > -1)
  let r = (d1_one300 - d0_one300) / 2e-06
  echo ron_one_300 = $&r
else
  let failed = failed + 1
end
let v_one450 = v(ino450) - v(oo450)
meas tran d0_one450 avg v_one450 from=325n to=330n
meas tran d1_one450 avg v_one450 from=343n to=348n
if (d0_one450 > -1) & (d1_one450 > -1)
  let r = (d1_one450 - d0_one450) / 2e-06
  echo ron_one_450 = $&r
else
  let failed = failed + 1
end
let v_one600 = v(ino600) - v(oo600)
meas tran d0_one600 avg v_one600 from=325n to=330n
meas tran d1_one600 avg v_one600 from=343n to=348n
if (d0_one600 > -1) & (d1_one600 > -1)
  let r = (d1_one600 - d0_one600) / 2e-06
  echo ron_one_600 = $&r
else
  let failed = failed + 1
end
let v_one750 = v(ino750) - v(oo750)
meas tran d0_one750 avg v_one750 from=325n to=330n
meas tran d1_one750 avg v_one750 from=343n to=348n
if (d0_one750 > -1) & (d1_one750 > -1)
  let r = (d1_one750 - d0_one750) / 2e-06
  echo ron_one_750 = $&r
else
  let failed = failed + 1
end
let v_one900 = v(ino900) - v(oo900)
meas tran d0_one900 avg v_one900 from=325n to=330n
meas tran d1_one900 avg v_one900 from=343n to=348n
if (d0_one900 > -1) & (d1_one900 > -1)
  let r = (d1_one900 - d0_one900) / 2e-06
  echo ron_one_900 = $&r
else
  let failed = failed + 1
end
if failed = 0
  echo ron_max_ohm = $&worst
end

* gate settling and charge drawn from in at turn-on
meas tran vsupply avg v(vdd) from=1n to=300n
meas tran ton when v(ck)=0.6 rise=4
let lift = v(xall600.gate) - v(ina600)
meas tran lifted find lift at=330n
meas tran tset when lift=0.9*lifted rise=4
meas tran qin integ i(vina600) from=309n to=315n
let tgate = (tset - ton) * 1e9
let qfc = -qin * 1e15
echo gate_lift_v = $&lifted
echo gate_settle_ns = $&tgate
echo turn_on_charge_fc = $&qfc
meas tran tset99 when lift=0.99*lifted rise=4
let tgate99 = (tset99 - ton) * 1e9
echo gate_settle_99_ns = $&tgate99

* supply power per bootstrap
meas tran iboot avg i(vddb) from=210n to=310n
let pboot = -iboot * vsupply * 1e6 / 10
echo power_uw = $&pboot
* reference switches
let v_refp = v(vrefp) - v(up1)
let v_refn = v(un1) - v(vrefn)
meas tran d0_refp avg v_refp from=325n to=330n
meas tran d1_refp avg v_refp from=343n to=348n
meas tran d0_refn avg v_refn from=325n to=330n
meas tran d1_refn avg v_refn from=343n to=348n
if (d0_refp > -1) & (d1_refp > -1) & (d0_refn > -1) & (d1_refn > -1)
  let rp = (d1_refp - d0_refp) / 10u
  let rn = (d1_refn - d0_refn) / 10u
  echo ron_vrefp_ohm = $&rp
  echo ron_vrefn_ohm = $&rn
end

* leakage from in while off, at in = 0.9 V with the clock low
op
let ioff = -i(vina900) * 1e9
echo off_current_na = $&ioff
.endc
.end
