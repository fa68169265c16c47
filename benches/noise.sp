WELSH output noise, estimated from .noise in the sample and hold phases
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
.param cin_ratio=0.4

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 0.6
rvcm vcms vcm 10
xib ibias vddb 0 welsh_bench_ibias

* STATIC PHASE
* CLK high holds the sample phase, low the hold phase.
vinp inps 0 dc 0.6 ac 1
vinn inns 0 0.6
xsp inps inp welsh_bench_source
xsn inns inn welsh_bench_source
vclk clks 0 {vdd}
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

* DC POINT OF THE HOLD PHASE
* In hold the summing nodes float, so 1 Gohm from each output gives them the DC point they would
* have kept from the sample phase, well ahead of the 1 Tohm shunt to ground. Its noise is negligible above 100 kHz.
rholdp outp xdut.xcore.sump 1e9
rholdn outn xdut.xcore.sumn 1e9
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.sump)=0.6 v(xdut.xcore.sumn)=0.6

* SAMPLED CHARGE
* What the hold phase keeps of the sample phase is the charge frozen on each summing node,
* C1 (VS - VB) + C2 (VS - VA) + Cin VS, which reaches the output divided by C1. C2 equals C1, and
* the other summing-node capacitance is taken at its budget of 0.4 C1 rather than measured.
bqp qp 0 v = 2 * v(xdut.xcore.sump) - v(xdut.xcore.bp) - v(xdut.xcore.ap) + {cin_ratio} * v(xdut.xcore.sump)
bqn qn 0 v = 2 * v(xdut.xcore.sumn) - v(xdut.xcore.bn) - v(xdut.xcore.an) + {cin_ratio} * v(xdut.xcore.sumn)

.control
* SAMPLE PHASE
noise v(qp,qn) vinp dec 20 100k 10G
let sample = onoise_total

* HOLD PHASE
alter vclk dc = 0
noise v(outp,outn) vinp dec 20 100k 10G
let hold = onoise_total

* TOTAL
* The two parts come from independent moments of the cycle, so they add in power.
let sample_uv = 1e6 * noise2.sample
let hold_uv = 1e6 * hold
let total = 1e6 * sqrt(noise2.sample^2 + hold^2)
echo "sample_uv = $&sample_uv"
echo "hold_uv = $&hold_uv"
echo "output_uv = $&total"
.endc
.end
