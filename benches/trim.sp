WELSH trim range, codes 0, +15 and -16 with a zero input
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

* ZERO INPUT AND CLOCK
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)

* CODES
* Code 0 for four clocks, then +15 and -16 for three each. Pins change 10 ns into a sample phase,
* while the trim cells sit at the code-0 pattern.
vt4 trim4 0 pwl(0 0 710n 0 711n {vdd})
vt3 trim3 0 pwl(0 0 410n 0 411n {vdd} 710n {vdd} 711n 0)
vt2 trim2 0 pwl(0 0 410n 0 411n {vdd} 710n {vdd} 711n 0)
vt1 trim1 0 pwl(0 0 410n 0 411n {vdd} 710n {vdd} 711n 0)
vt0 trim0 0 pwl(0 0 410n 0 411n {vdd} 710n {vdd} 711n 0)

* DEVICE UNDER TEST
xbench vcms vcms clks trim4 trim3 trim2 trim1 trim0 outp outn p2e vdd vddb vcms welsh_bench

.control
save v(vdd) v(outp) v(outn) v(p2e)
tran 0.2n 1.02u 0 5n
let outd = v(outp) - v(outn)

let half = 0.5 * v(vdd)[0]
meas tran tzero when v(p2e)=$&half fall=4
meas tran tup when v(p2e)=$&half fall=7
meas tran tdown when v(p2e)=$&half fall=10
meas tran vzero find outd at=$&tzero
meas tran vup find outd at=$&tup
meas tran vdown find outd at=$&tdown

* RANGE
* The gain of the S/H is one, so output shifts are input-referred as they stand. Each direction is
* signed by the span from -16 to +15, so a code that moves the wrong way gives a negative range.
let sense = (vup - vdown) / abs(vup - vdown)
let up = 1000 * sense * (vup - vzero)
let down = 1000 * sense * (vzero - vdown)
let range = up
if down < up
  let range = down
end
let step = 1000 * abs(vup - vdown) / 31
let offset = 1000 * vzero
echo "offset_code0_mv = $&offset"
echo "up_mv = $&up"
echo "down_mv = $&down"
echo "step_mv = $&step"
echo "range_mv = $&range"
.endc
.end
