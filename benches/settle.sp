WELSH hold settling, 0.8 V differential input steps with stretched holds as the reference
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
* gmin stepping never converges on the macro's operating point, while source stepping and the
* transient operating point after it do, so it is left out (figures alike to six digits, 8 to 17 s
* less a run).
.option gminsteps=0 method=gear vntol=1e-6 abstol=1e-12
* The step limit of 0.2 ns is the loosest at which it and the two tighter steps of the study
* (0.1 and 0.05 ns) agree within 10 uV of error_mv at all four corners; 5 ns hid 0.1 mV of the
* error at ss_hot (doc/runs/convergence-2026-12-24.md, the settle study).
.param reltol=1e-3 trtol=7 maxstep=0.2n
.csparam reltol={reltol} trtol={trtol} maxstep={maxstep}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 0.6

* STIMULUS
* The input alternates so each hold moves the output from zero to +-0.4 V, then +-0.5 V for the
* full-scale case. Six cycles let the bias and the common mode settle first. Cycles 12, 15, 20 and 22
* hold for 1 us and give the final values of cycles 10, 13, 18 and 19, which saw the same previous sample.
vinp inps 0 pwl(
+ 0 0.8000
+ 75n 0.8000 76n 0.4000
+ 175n 0.4000 176n 0.8000
+ 275n 0.8000 276n 0.4000
+ 375n 0.4000 376n 0.8000
+ 475n 0.8000 476n 0.4000
+ 575n 0.4000 576n 0.8000
+ 675n 0.8000 676n 0.4000
+ 775n 0.4000 776n 0.8000
+ 875n 0.8000 876n 0.4000
+ 975n 0.4000 976n 0.8000
+ 1075n 0.8000 1076n 0.4000
+ 1175n 0.4000 1176n 0.8000
+ 2225n 0.8000 2226n 0.4000
+ 2325n 0.4000 2326n 0.8000
+ 2425n 0.8000 2426n 0.4000
+ 3475n 0.4000 3476n 0.8500
+ 3575n 0.8500 3576n 0.3500
+ 3675n 0.3500 3676n 0.8500
+ 3775n 0.8500 3776n 0.3500
+ 3875n 0.3500 3876n 0.8500
+ 4925n 0.8500 4926n 0.8500
+ 5025n 0.8500 5026n 0.3500
+ )
vinn inns 0 pwl(
+ 0 0.4000
+ 75n 0.4000 76n 0.8000
+ 175n 0.8000 176n 0.4000
+ 275n 0.4000 276n 0.8000
+ 375n 0.8000 376n 0.4000
+ 475n 0.4000 476n 0.8000
+ 575n 0.8000 576n 0.4000
+ 675n 0.4000 676n 0.8000
+ 775n 0.8000 776n 0.4000
+ 875n 0.4000 876n 0.8000
+ 975n 0.8000 976n 0.4000
+ 1075n 0.4000 1076n 0.8000
+ 1175n 0.8000 1176n 0.4000
+ 2225n 0.4000 2226n 0.8000
+ 2325n 0.8000 2326n 0.4000
+ 2425n 0.4000 2426n 0.8000
+ 3475n 0.8000 3476n 0.3500
+ 3575n 0.3500 3576n 0.8500
+ 3675n 0.8500 3676n 0.3500
+ 3775n 0.3500 3776n 0.8500
+ 3875n 0.8500 3876n 0.3500
+ 4925n 0.3500 4926n 0.3500
+ 5025n 0.3500 5026n 0.8500
+ )
vclk clks 0 pwl(
+ 0 {vdd} 50n {vdd} 50.5n 0
+ 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+ 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0
+ 300n 0 300.5n {vdd} 350n {vdd} 350.5n 0
+ 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0
+ 500n 0 500.5n {vdd} 550n {vdd} 550.5n 0
+ 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0
+ 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0
+ 800n 0 800.5n {vdd} 850n {vdd} 850.5n 0
+ 900n 0 900.5n {vdd} 950n {vdd} 950.5n 0
+ 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0
+ 1100n 0 1100.5n {vdd} 1150n {vdd} 1150.5n 0
+ 1200n 0 1200.5n {vdd} 1250n {vdd} 1250.5n 0
+ 2250n 0 2250.5n {vdd} 2300n {vdd} 2300.5n 0
+ 2350n 0 2350.5n {vdd} 2400n {vdd} 2400.5n 0
+ 2450n 0 2450.5n {vdd} 2500n {vdd} 2500.5n 0
+ 3500n 0 3500.5n {vdd} 3550n {vdd} 3550.5n 0
+ 3600n 0 3600.5n {vdd} 3650n {vdd} 3650.5n 0
+ 3700n 0 3700.5n {vdd} 3750n {vdd} 3750.5n 0
+ 3800n 0 3800.5n {vdd} 3850n {vdd} 3850.5n 0
+ 3900n 0 3900.5n {vdd} 3950n {vdd} 3950.5n 0
+ 4950n 0 4950.5n {vdd} 5000n {vdd} 5000.5n 0
+ 5050n 0 5050.5n {vdd} 5100n {vdd} 5100.5n 0
+ 6100n 0 6100.5n {vdd}
+ )

* DEVICE UNDER TEST
xbench inps inns clks 0 0 0 0 0 outp outn p2e vdd vddb vcms welsh_bench

.control
save v(vdd) v(outp) v(outn) v(p2e)
option reltol=$&reltol trtol=$&trtol
tran 0.2n 6.12u 0 $&maxstep
let outd = v(outp) - v(outn)

let half = 0.5 * v(vdd)[0]
meas tran ta when v(p2e)=$&half fall=11
meas tran tb when v(p2e)=$&half fall=13
meas tran tc when v(p2e)=$&half fall=14
meas tran td when v(p2e)=$&half fall=16
meas tran te when v(p2e)=$&half fall=19
meas tran tf when v(p2e)=$&half fall=21
meas tran tg when v(p2e)=$&half fall=20
meas tran th when v(p2e)=$&half fall=23
meas tran va find outd at=$&ta
meas tran vb find outd at=$&tb
meas tran vc find outd at=$&tc
meas tran vd find outd at=$&td
meas tran ve find outd at=$&te
meas tran vf find outd at=$&tf
meas tran vg find outd at=$&tg
meas tran vh find outd at=$&th

* ERRORS
let rise = 1000 * abs(va - vb)
let fall = 1000 * abs(vc - vd)
let error = rise
if fall > rise
  let error = fall
end
let fsrise = 1000 * abs(ve - vf)
let fsfall = 1000 * abs(vg - vh)
let fullscale = fsrise
if fsfall > fsrise
  let fullscale = fsfall
end

* COMMON MODE AT FULL SCALE
* Read at the end of the sample phases between full-scale holds and where the full-scale holds end.
let outc = 0.5 * (v(outp) + v(outn))
let cmsample = 0
foreach tread 3549n 3649n 3749n 3849n 3949n
  meas tran ck find outc at=$tread
  if abs(ck - 0.6) > cmsample
    let cmsample = abs(ck - 0.6)
  end
end
let cmhold = 0
foreach edge 19 20 21 22
  meas tran tk when v(p2e)=$&half fall=$edge
  meas tran ck find outc at=$&tk
  if abs(ck - 0.6) > cmhold
    let cmhold = abs(ck - 0.6)
  end
end
let cmsample_mv = 1000 * cmsample
let cmhold_mv = 1000 * cmhold
* WAVEFORM
* The rising 0.8 V hold against its stretched reference, every 0.5 ns over the 50 ns before its
* P2E fall where the error is read, for the datasheet's settling plot.
shell rm -f settle_wave.txt
let k = 0
while k <= 100
  let tw = ta - (100 - k) * 0.5e-9
  meas tran wk find outd at=$&tw
  let dk = 1000 * (wk - vb)
  let tk_ns = (k - 100) * 0.5
  echo "$&tk_ns $&dk" >> settle_wave.txt
  let k = k + 1
end

echo "output_cm_sample_mv = $&cmsample_mv"
echo "output_cm_hold_mv = $&cmhold_mv"
echo "held_pos_v = $&vb"
echo "held_neg_v = $&vd"
echo "error_mv = $&error"
echo "fullscale_error_mv = $&fullscale"
.endc
.end
