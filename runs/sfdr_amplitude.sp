WELSH SFDR against input amplitude and common mode, with converged tolerances
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
* The record of the sfdr bench, with reltol=1e-4 and the step held to 0.05 ns. At the sfdr
* bench's own settings the spurs at ss_cold move by about 1 dB, which hides how they scale.
.option gminsteps=0 method=gear reltol=1e-4 vntol=1e-6 abstol=1e-12 trtol=3

.param fs=10e6 nrec=64 nbin=31 nwarm=4
.param fin={nbin*fs/nrec} amp=0.25 vicm=0.6 tmax=0.05n
.csparam fs={fs} nrec={nrec} nwarm={nwarm} tmax={tmax}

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
save v(vdd) v(outp) v(outn) v(p2e)
let tstop = (nwarm + nrec + 0.5) / fs
tran 0.2n $&tstop 0 $&tmax
let outd = v(outp) - v(outn)

* HELD SAMPLES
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
.endc
.end
