WELSH differential loop gain in hold, Middlebrook double injection at the op-amp outputs
.include $ROOT/cells/welsh_bias.spice
.include $ROOT/benches/harness.spice
.param held=0

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcms 0 0.6

* HOLD PHASE
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* CORE AND PROBE
* Differential injection: half the probe on each side, in antiphase.
xfix inp inn vcm outp outn vbn vbp vdd vdd vcms welsh_bench_core
xcore inp inn outp outn oap oan vcm p1e p1eb p1 p1b p2 p2b 0 0 0 0 0 vbn vbp vdd 0 welsh_core
vprp outp oap dc 0 ac 0.5
vprn outn oan dc 0 ac -0.5
iprp 0 oap dc 0 ac 0
iprn 0 oan dc 0 ac 0

* DC POINT
* The summing nodes float in hold. 1 Gohm from each output, offset by half the held level, gives
* them the charge that a held output of HELD volts leaves behind.
vhp outp hp dc {held/2}
vhn outn hn dc {-held/2}
rop hp xcore.sump 1e9
ron hn xcore.sumn 1e9
.nodeset v(outp)=0.6 v(outn)=0.6 v(oap)=0.6 v(oan)=0.6 v(xcore.sump)=0.6 v(xcore.sumn)=0.6
.nodeset v(xcore.xamp.start)=0 v(xcore.xamp.det)=0

.control
* OPERATING POINT
* A start-up device left on, or a common mode away from VCM, is a false balance, and no margin
* is printed from it.
op
let start = v(xcore.xamp.start)
let cm = 0.5 * (v(oap) + v(oan))
let sumcm = 0.5 * (v(xcore.sump) + v(xcore.sumn))
let good = (start lt 0.1) & (abs(cm - 0.6) lt 0.03) & (abs(sumcm - 0.6) lt 0.1)
echo "start_v = $&start"
echo "output_cm_v = $&cm"
echo "sum_cm_v = $&sumcm"

* LOOP GAIN
* A sweep of ten points a decade gives the DC gain and finds the crossover, a fine one around
* it reads the margin.
ac dec 10 1k 10G
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 0.5
alter iprn acmag = -0.5
ac dec 10 1k 10G
let iload = -(i(vprp) - i(vprn))
let ti = -(iload - 1) / iload
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
meas ac dc_gain_db find loopdb at=1k
meas ac coarse when loopdb=0 fall=1
echo "gain_db = $&dc_gain_db"
let low = 0.8 * coarse
let high = 1.25 * coarse
set low = "$&low"
set high = "$&high"
alter vprp acmag = 0.5
alter vprn acmag = -0.5
alter iprp acmag = 0
alter iprn acmag = 0
ac lin 46 $low $high
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 0.5
alter iprn acmag = -0.5
ac lin 46 $low $high
let iload = -(i(vprp) - i(vprn))
let ti = -(iload - 1) / iload
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopph at=$&crossover
let pm = 180 + phase
let ugf_mhz = crossover / 1e6
echo "crossover_mhz = $&ugf_mhz"
if op1.good
  echo "pm_deg = $&pm"
end
.endc
.end
