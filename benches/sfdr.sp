WELSH SFDR and power, 64 held samples of a full-scale sine at bin 31
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
* gmin stepping never converges on the macro's operating point, while source stepping and the
* transient operating point after it do, so it is left out (figures alike to six digits, 8 to 17 s
* less a run).
* The record runs at reltol=1e-4 with the step held to 0.2 ns, the loosest step at which it and
* the two tighter steps of the study (0.1 and 0.05 ns) agree within 0.5 dB of SFDR and 5 uV of
* HD3, HD5 and HD7 at all four corners. At reltol=1e-3 no step limit of the study agreed at tt,
* where the spurs are about 20 uV (doc/runs/convergence-2026-12-24.md). trtol=3 in place of 7,
* with which an earlier record stopped at tt on a timestep too small.
.option gminsteps=0 method=gear vntol=1e-6 abstol=1e-12
.param reltol=1e-4 trtol=3 maxstep=0.2n
.csparam reltol={reltol} trtol={trtol} maxstep={maxstep}

.param fs=10e6 nrec=64 nbin=31 nwarm=4
.param fin={nbin*fs/nrec} amp=0.25 vicm=0.6
.csparam fs={fs} nrec={nrec} nwarm={nwarm}

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 0.6

* STIMULUS
vinp inps 0 sin({vicm} {amp} {fin})
vinn inns 0 sin({vicm} {-amp} {fin})
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n {1/fs})

* DEVICE UNDER TEST
xbench inps inns clks 0 0 0 0 0 outp outn p2e vdd vddb vcms welsh_bench

.control
save v(vdd) v(outp) v(outn) v(p2e) i(vdd)
let tstop = (nwarm + nrec + 0.5) / fs
option reltol=$&reltol trtol=$&trtol
tran 0.2n $&tstop 0 $&maxstep
let outd = v(outp) - v(outn)

* HELD SAMPLES
* Each sample is read where P2E falls, the instant the next stage stops sampling.
let half = 0.5 * v(vdd)[0]
shell rm -f held.txt
let k = 1
while k <= nrec
  let edge = k + nwarm - 1
  meas tran tk when v(p2e)=$&half fall=$&edge
  meas tran hk find outd at=$&tk
  echo "$&k $&hk" >> held.txt
  let k = k + 1
end

* POWER
let first = nwarm
let last = nwarm + nrec - 1
meas tran t0 when v(p2e)=$&half fall=$&first
meas tran t1 when v(p2e)=$&half fall=$&last
meas tran iavg avg i(vdd) from=$&t0 to=$&t1
let power = -1000 * iavg * v(vdd)[0]
echo "power_mw = $&power"
.endc
.end
