WELSH clock generator timing with the switch loads of welsh_core
.include $ROOT/cells/welsh_clkgen.spice
.include $ROOT/cells/welsh_tgate_in.spice
.include $ROOT/cells/welsh_tgate_fb.spice
.include $ROOT/cells/welsh_tgate_ref.spice

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk_src vss pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n)
XBUF clk clk_src vdd vss sg13g2_buf_4

* CELL UNDER TEST
XCLK clk p1e p1eb p1 p1b p2 p2b p2e vdd vss welsh_clkgen

* SWITCH LOADS
VCM vcm vss 0.6
XSINP vcm ap p1 p1b vdd vss welsh_tgate_in
XSINN vcm an p1 p1b vdd vss welsh_tgate_in
XSC1P vcm bp p1 p1b vdd vss welsh_tgate_ref
XSC1N vcm bn p1 p1b vdd vss welsh_tgate_ref
XSFBP vcm sump p1e p1eb vdd vss welsh_tgate_fb
XSFBN vcm sumn p1e p1eb vdd vss welsh_tgate_fb
XSC2P vcm ap p2 p2b vdd vss welsh_tgate_ref
XSC2N vcm an p2 p2b vdd vss welsh_tgate_ref
XSFLP vcm bp p2 p2b vdd vss welsh_tgate_ref
XSFLN vcm bn p2 p2b vdd vss welsh_tgate_ref
CTRIM p2 vss 30f
CTRIMB p2b vss 30f

* NEXT STAGE SAMPLING SWITCH
XSNEXT vcm next p2e p2e_b vdd vss welsh_tgate_in
XINEXT p2e_b p2e vdd vss sg13g2_inv_1
CNEXT next vss 1p

* CAPACITOR PLATES
CAP ap vss 1p
CAN an vss 1p
CBP bp vss 1p
CBN bn vss 1p
CSUMP sump vss 0.4p
CSUMN sumn vss 0.4p

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(p1e) v(p1eb) v(p1) v(p1b) v(p2) v(p2b) v(p2e)
* The last edge read is the third rise of P1E near 207 ns. A 50 ps step moved no figure by more
* than 2 ps against a 10 ps step at tt and cost a quarter of its time (by hand, 2026-12-23).
.tran 50p 210n

.control
run
let vsup = v(vdd)[0]
let mid = 0.5*vsup
let lo = 0.1*vsup
let hi = 0.9*vsup

* edges after the first full period
meas tran t_p1e_fall when v(p1e)=$&mid fall=2
meas tran t_p1_fall when v(p1)=$&mid fall=2
meas tran t_p1b_rise when v(p1b)=$&mid rise=2
meas tran t_p2_rise when v(p2)=$&mid rise=2
meas tran t_p2b_fall when v(p2b)=$&mid fall=2
meas tran t_p2e_rise when v(p2e)=$&mid rise=2
meas tran t_p2e_fall when v(p2e)=$&mid fall=3
meas tran t_p2_fall when v(p2)=$&mid fall=3
meas tran t_p2b_rise when v(p2b)=$&mid rise=3
meas tran t_p1e_rise when v(p1e)=$&mid rise=3
meas tran t_p1eb_fall when v(p1eb)=$&mid fall=3

let early = (t_p1_fall - t_p1e_fall)*1e9
let gap_p1_p2 = (t_p2_rise - t_p1_fall)*1e9
let gap_p2_p1e = (t_p1e_rise - t_p2_fall)*1e9
let p2e_early = (t_p2_fall - t_p2e_fall)*1e9
let p2e_late_rise = (t_p2e_rise - t_p2_rise)*1e9
let hold = (t_p2_fall - t_p2_rise)*1e9
let skew1 = abs(t_p1b_rise - t_p1_fall)*1e9
let skew = skew1
let skew2 = abs(t_p2b_fall - t_p2_rise)*1e9
if skew2 > skew
  let skew = skew2
end
let skew2 = abs(t_p2b_rise - t_p2_fall)*1e9
if skew2 > skew
  let skew = skew2
end
let skew2 = abs(t_p1eb_fall - t_p1e_rise)*1e9
if skew2 > skew
  let skew = skew2
end

* worst 10 to 90 percent edge of every phase line
let edge = 0
foreach line p1e p1eb p1 p1b p2 p2b p2e
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let tf2 = -1
  meas tran tr1 when v($line)=$&lo rise=2
  meas tran tr2 when v($line)=$&hi rise=2
  meas tran tf1 when v($line)=$&hi fall=2
  meas tran tf2 when v($line)=$&lo fall=2
  if tr1 < 0 | tr2 < 0 | tf1 < 0 | tf2 < 0
    echo "missing edge on $line"
  end
  let rise = (tr2 - tr1)*1e9
  let fall = (tf2 - tf1)*1e9
  if rise > edge
    let edge = rise
  end
  if fall > edge
    let edge = fall
  end
end

echo "early_ns = $&early"
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_p2_p1e_ns = $&gap_p2_p1e"
echo "p2e_early_ns = $&p2e_early"
echo "p2e_rise_after_p2_ns = $&p2e_late_rise"
echo "hold_ns = $&hold"
echo "skew_ns = $&skew"
echo "edge_ns = $&edge"
.endc

.end
