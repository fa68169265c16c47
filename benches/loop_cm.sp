WELSH common-mode loop gain in hold, at rest and with a full-scale held output
.include $ROOT/benches/harness.spice
.include $ROOT/benches/loop.spice
.param held=0

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcms 0 0.6
rvcm vcms vcm 10
xib ibias vdd 0 welsh_bench_ibias

* HOLD PHASE
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
xsp vcm inp welsh_bench_source
xsn vcm inn welsh_bench_source

* LOOP AND PROBE
* Common-mode injection: the same probe on both sides.
xloop oap oan outp outn inp inn vcm p1e p1eb p1 p1b p2 p2b ibias vdd 0 welsh_loop held={held}
vprp outp oap dc 0 ac 0.5
vprn outn oan dc 0 ac 0.5
iprp 0 oap dc 0 ac 0
iprn 0 oan dc 0 ac 0
* The start-up loop of the op-amp has a balance point with START half on, which a DC solve can land on.
.nodeset v(xloop.xamp.start)=0 v(xloop.xamp.det)=0
.nodeset v(outp)=0.6 v(outn)=0.6 v(oap)=0.6 v(oan)=0.6 v(xloop.sump)=0.6 v(xloop.sumn)=0.6
xlp outp vcm vdd vdd 0 welsh_bench_load
xln outn vcm vdd vdd 0 welsh_bench_load

.control
* OPERATING POINT
* A start-up device left on means a false balance, and no margin is printed from it.
op
let start = v(xloop.xamp.start)
let cm = 0.5 * (v(oap) + v(oan))
echo "start_v = $&start"
echo "output_cm_v = $&cm"
* AT REST
alter vprp acmag = 0.5
alter vprn acmag = 0.5
alter iprp acmag = 0
alter iprn acmag = 0
ac dec 40 1k 10G
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 0.5
alter iprn acmag = 0.5
ac dec 40 1k 10G
let iload = -(i(vprp) + i(vprn))
let ti = -(iload - 1) / iload
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopph at=$&crossover
let rest = 180 + phase
let rest_mhz = crossover / 1e6
echo "rest_crossover_mhz = $&rest_mhz"
echo "rest_pm_deg = $&rest"

* FULL-SCALE HOLD
alterparam held = 0.5
reset
alter vprp acmag = 0.5
alter vprn acmag = 0.5
alter iprp acmag = 0
alter iprn acmag = 0
ac dec 40 1k 10G
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 0.5
alter iprn acmag = 0.5
ac dec 40 1k 10G
let iload = -(i(vprp) + i(vprn))
let ti = -(iload - 1) / iload
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopph at=$&crossover
let fullscale = 180 + phase
let fullscale_mhz = crossover / 1e6

echo "fullscale_crossover_mhz = $&fullscale_mhz"
echo "fullscale_pm_deg = $&fullscale"
let worst = ac2.rest
if fullscale < ac2.rest
  let worst = fullscale
end
if op1.start < 0.1
  echo "pm_deg = $&worst"
end
.endc
.end
