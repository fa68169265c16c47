WELSH CMFB sensing gain at rest and with a full-scale held output
.include $ROOT/cells/welsh_cmfb.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.6
xib ibias vdd 0 welsh_bench_ibias
xbias ibias vbn vbp vdd 0 welsh_bias
.include $ROOT/benches/harness.spice

* OUTPUTS
* A common-mode step on top of a differential level, both from sources, so the sensing alone is seen.
* At full scale each pair of the cell sees its own output two thirds of 0.25 V away from VCM, and the
* gain read at CMG is the sum of both pairs.
vc cm vcm dc 0
vop outp cm dc 0
von outn cm dc 0
xcmfb outp outn vcm cmg vbn vbp vdd 0 welsh_cmfb

.control
dc vc -10m 10m 1m
let rest = (v(cmg)[20] - v(cmg)[0]) / 20m
alter vop dc = 0.25
alter von dc = -0.25
dc vc -10m 10m 1m
let full = (v(cmg)[20] - v(cmg)[0]) / 20m
let ratio = full / dc1.rest
let restgain = dc1.rest
echo "rest_gain = $&restgain"
echo "fullscale_gain = $&full"
echo "sense_ratio = $&ratio"
.endc
.end
