MDAC stage differential loop gain in amplify, Middlebrook double injection at the op-amp outputs
.include $ROOT/benches/harness.spice
.include $ROOT/benches/mdac_harness.spice
.param held=0

* SUPPLIES
vdd vdd 0 {vdd}
xsupply vcm vrefp vrefn vbn vbp vdd welsh_mdac_bench_supply

* AMPLIFY PHASE WITH D = +1
vs1e s1e 0 0
vs1eb s1eb 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs2 s2 0 {vdd}
vs2b s2b 0 0
vselpp selp_refp 0 {vdd}
vselpc selp_vcm 0 0
vselpn selp_refn 0 0
vselnp seln_refp 0 0
vselnc seln_vcm 0 0
vselnn seln_refn 0 {vdd}

* CORE, LOAD AND PROBE
* Differential injection: half the probe on each side, in antiphase.
rinp vcm inp 200
rinn vcm inn 200
xcore inp inn resp resn oap oan vcm vrefp vrefn selp_refp selp_vcm selp_refn seln_refp seln_vcm seln_refn
+ s1e s1eb s1 s1b s2 s2b vbn vbp vdd 0 welsh_mdac_core
xloadp resp vcm s2 vdd 0 welsh_mdac_bench_load
xloadn resn vcm s2 vdd 0 welsh_mdac_bench_load
vprp resp oap dc 0 ac 0.5
vprn resn oan dc 0 ac -0.5
iprp 0 oap dc 0 ac 0
iprn 0 oan dc 0 ac 0

* CAPACITOR UNIT
* Two cap_cmim units of the core's size on their own, so Cf at this corner is read beside the
* feedback factor.
vunit unit 0 dc 0 ac 1
xunit1 unit 0 cap_cmim w=12.86u l=12.855u
xunit2 unit 0 cap_cmim w=12.86u l=12.855u

* DC POINT
* The summing nodes float in amplify. 1 Gohm from each output, offset by half the residue, gives
* them the charge that a residue of HELD volts leaves behind.
vhp resp hp dc {held/2}
vhn resn hn dc {-held/2}
rop hp xcore.sump 1e9
ron hn xcore.sumn 1e9
.nodeset v(resp)=0.6 v(resn)=0.6 v(oap)=0.6 v(oan)=0.6 v(xcore.sump)=0.6 v(xcore.sumn)=0.6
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
let tv = -(v(oap) - v(oan)) / (v(resp) - v(resn))
let beta = real((v(xcore.sump) - v(xcore.sumn)) / (v(resp) - v(resn)))
let cunit = -imag(i(vunit)) / (2 * pi * frequency)
meas ac beta_mid find beta at=1e6
meas ac cf_mid find cunit at=1e6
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
let tv = -(v(oap) - v(oan)) / (v(resp) - v(resn))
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

* FEEDBACK NETWORK
* Cs and Cf are the same two units, so Cin = Cf (1/beta - 2).
let cin_ff = ac1.cf_mid * (1 / ac1.beta_mid - 2) * 1e15
let cf_ff = ac1.cf_mid * 1e15
let feedback = ac1.beta_mid
echo "feedback_factor = $&feedback"
echo "cf_ff = $&cf_ff"
echo "cin_ff = $&cin_ff"
echo "crossover_mhz = $&ugf_mhz"
if op1.good
  echo "pm_deg = $&pm"
end
.endc
.end
