WELSH SFDR and power, 64 held samples of a full-scale sine at bin 31
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

.param fs=10e6 nrec=64 nbin=31 nwarm=4
.param fin={nbin*fs/nrec} amp=0.25

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 0.6
rvcm vcms vcm 10
xib ibias vddb 0 welsh_bench_ibias

* STIMULUS
vinp inps 0 sin(0.6 {amp} {fin})
vinn inns 0 sin(0.6 {-amp} {fin})
xsp inps inp welsh_bench_source
xsn inns inn welsh_bench_source
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n {1/fs})
xck clks clk vddb 0 welsh_bench_clock
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* DEVICE UNDER TEST
xdut inp inn outp outn vcm clk ibias trim4 trim3 trim2 trim1 trim0 p2e vdd 0 welsh_sha
xlp outp vcm p2e vddb 0 welsh_bench_load
xln outn vcm p2e vddb 0 welsh_bench_load

.control
save v(vdd) v(outp) v(outn) v(p2e) i(vdd)
let tstop = (4 + 64 + 0.5) / 10e6
tran 0.2n $&tstop 0 5n
let outd = v(outp) - v(outn)

* HELD SAMPLES
* Each sample is read where P2E falls, the instant the next stage stops sampling.
let half = 0.5 * v(vdd)[0]
shell rm -f held.txt
let k = 1
while k <= 64
  let edge = k + 3
  meas tran tk when v(p2e)=$&half fall=$&edge
  meas tran hk find outd at=$&tk
  echo "$&k $&hk" >> held.txt
  let k = k + 1
end

* POWER
meas tran t0 when v(p2e)=$&half fall=4
meas tran t1 when v(p2e)=$&half fall=67
meas tran iavg avg i(vdd) from=$&t0 to=$&t1
let power = -1000 * iavg * v(vdd)[0]
echo "power_mw = $&power"
.endc
.end
