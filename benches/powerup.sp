WELSH power-up, supply ramp from zero and a start with outputs and summing nodes at 0 V
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12
.param start=0 level=0.25 ramp=2u held=0
.param from={max(start, held)}
.csparam ramp={ramp}

* SUPPLIES
* The supply ramps from START times its value in RAMP. VCM and the input ramp with it, or with
* HELD at 1 sit at their final values from the start, so that a slow ramp times the macro and
* not its stimulus. The IBIAS mirror and the clock buffer hang on the supply, as on the chip.
vdd vdd 0 pulse({start*vdd} {vdd} 0 {ramp} {ramp} 1 2)
vcm vcms 0 pulse({from*0.6} 0.6 0 {ramp} {ramp} 1 2)

* STIMULUS
vinp inps 0 pulse({from*(0.6+level/2)} {0.6+level/2} 0 {ramp} {ramp} 1 2)
vinn inns 0 pulse({from*(0.6-level/2)} {0.6-level/2} 0 {ramp} {ramp} 1 2)
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)

* DEVICE UNDER TEST
xbench inps inns clks 0 0 0 0 0 outp outn p2e vdd vdd vcms welsh_bench

* STUCK STATE
* Held only through the operating point. With START at 0 the supply is 0 V there anyway.
.ic v(outp)=0 v(outn)=0 v(xbench.xdut.xcore.sump)=0 v(xbench.xdut.xcore.sumn)=0

.control
save v(outp) v(outn) v(vdd) v(xbench.xdut.vbn) v(xbench.xdut.vbp) v.xbench.vib#branch i(vdd)
let worst = 0
let case = 1
while case <= 2
  * Case 1 ramps the supply, case 2 starts with the supply up and the held nodes at 0 V.
  * The ramp case runs 0.8 us past the end of the ramp and the other 1 us. A macro not settled
  * by then fails, which is stricter than the row's 5 us and keeps both transients short.
  let tstop = ramp + 0.8u
  if case = 2
    alterparam start = 1
    reset
    let tstop = 1u
  end
  tran 0.2n $&tstop 0 5n
  let outd = v(outp) - v(outn)
  let last = length(v(vdd)) - 1
  let vnom = v(vdd)[last]

  * SUPPLY AND BIAS AT 90 PERCENT
  let t90 = 0
  if case = 1
    let v90 = 0.9 * vnom
    meas tran tsupply when v(vdd)=$&v90 rise=1
    let t90 = tsupply
    let vbn90 = 0.9 * v(xbench.xdut.vbn)[last]
    let ibias = v.xbench.vib#branch
    let ib90 = 0.9 * ibias[last]
    let vsg90 = 0.9 * (vnom - v(xbench.xdut.vbp)[last])
    meas tran tvbn when v(xbench.xdut.vbn)=$&vbn90 rise=1
    meas tran tib when ibias=$&ib90 rise=1
    let vsgp = v(vdd) - v(xbench.xdut.vbp)
    meas tran tvbp when vsgp=$&vsg90 rise=1
    let tvbn_us = 1e6 * (tvbn - t90)
    let tib_us = 1e6 * (tib - t90)
    let tvbp_us = 1e6 * (tvbp - t90)
    echo "ramp_ibias_us = $&tib_us"
    echo "ramp_vbn_us = $&tvbn_us"
    echo "ramp_vbp_us = $&tvbp_us"
  end

  * HELD OUTPUT
  * Read 1 ns before each rising CLK edge, while the hold is still valid, so the figure resolves
  * one clock period. The times reach meas as text of six digits, which a 100 us ramp would round
  * onto the edge with a closer read. A final value away from the input counts as never settled,
  * so a macro stuck at 0 V cannot pass.
  let tfinal = tstop - 1n
  meas tran final find outd at=$&tfinal
  let settled = 0
  let n = 1
  let reads = tstop / 100n
  while n < reads
    let tn = n * 100n - 1n
    meas tran held find outd at=$&tn
    if abs(held - final) > 1m
      let settled = (n + 1) * 100n - 1n - t90
    end
    let n = n + 1
  end
  if abs(final - 0.25) > 2m
    let settled = 1
  end
  let settled_us = 1e6 * settled
  if case = 1
    echo "ramp_final_v = $&final"
    echo "ramp_settled_us = $&settled_us"
  else
    echo "stuck_final_v = $&final"
    echo "stuck_settled_us = $&settled_us"
  end
  if settled_us > worst
    let worst = settled_us
  end
  let case = case + 1
end
echo "settled_us = $&worst"
.endc
.end
