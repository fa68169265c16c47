WELSH transfer, held output against a 17-step DC staircase
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
* gmin stepping never converges on the macro's operating point, while source stepping and the
* transient operating point after it do, so it is left out (figures alike to six digits, 8 to 17 s
* less a run).
.option gminsteps=0 method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 0.6

* STAIRCASE
* One level a clock, from -0.5 V to +0.5 V differential, each changed in the middle of the hold before its sample.
vinp inps 0 pwl(
+ 0 0.35
+ 275n 0.350000 276n 0.381250
+ 375n 0.381250 376n 0.412500
+ 475n 0.412500 476n 0.443750
+ 575n 0.443750 576n 0.475000
+ 675n 0.475000 676n 0.506250
+ 775n 0.506250 776n 0.537500
+ 875n 0.537500 876n 0.568750
+ 975n 0.568750 976n 0.600000
+ 1075n 0.600000 1076n 0.631250
+ 1175n 0.631250 1176n 0.662500
+ 1275n 0.662500 1276n 0.693750
+ 1375n 0.693750 1376n 0.725000
+ 1475n 0.725000 1476n 0.756250
+ 1575n 0.756250 1576n 0.787500
+ 1675n 0.787500 1676n 0.818750
+ 1775n 0.818750 1776n 0.850000
+ )
vinn inns 0 pwl(
+ 0 0.85
+ 275n 0.850000 276n 0.818750
+ 375n 0.818750 376n 0.787500
+ 475n 0.787500 476n 0.756250
+ 575n 0.756250 576n 0.725000
+ 675n 0.725000 676n 0.693750
+ 775n 0.693750 776n 0.662500
+ 875n 0.662500 876n 0.631250
+ 975n 0.631250 976n 0.600000
+ 1075n 0.600000 1076n 0.568750
+ 1175n 0.568750 1176n 0.537500
+ 1275n 0.537500 1276n 0.506250
+ 1375n 0.506250 1376n 0.475000
+ 1475n 0.475000 1476n 0.443750
+ 1575n 0.443750 1576n 0.412500
+ 1675n 0.412500 1676n 0.381250
+ 1775n 0.381250 1776n 0.350000
+ )
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)

* DEVICE UNDER TEST
xbench inps inns clks 0 0 0 0 0 outp outn p2e vdd vddb vcms welsh_bench

.control
save v(vdd) v(outp) v(outn) v(p2e) v(inps) v(inns)
tran 0.2n 2.0u 0 5n
let outd = v(outp) - v(outn)
let ind = v(inps) - v(inns)

* HELD LEVELS
* Input level and held output, one line a step, for the staircase fit.
let half = 0.5 * v(vdd)[0]
shell rm -f staircase.txt
let j = 0
while j <= 16
  let edge = j + 3
  meas tran tk when v(p2e)=$&half fall=$&edge
  let tin = tk - 60n
  meas tran xk find ind at=$&tin
  meas tran hk find outd at=$&tk
  echo "$&xk $&hk" >> staircase.txt
  let j = j + 1
end
.endc
.end
