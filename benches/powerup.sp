WELSH power-up, supply ramp from zero and a start with outputs and summing nodes at 0 V
.include $ROOT/cells/welsh_sha.spice
.include $ROOT/benches/harness.spice
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12
.param start=0 level=0.25

* SUPPLIES
* The supply, VCM and the input all ramp from START times their value in 2 us. The IBIAS mirror
* and the clock buffer hang on the same supply, as they would on the chip.
vdd vdd 0 pulse({start*vdd} {vdd} 0 2u 2u 1 2)
vcm vcms 0 pulse({start*0.6} 0.6 0 2u 2u 1 2)
rvcm vcms vcm 10
vib ibias_m ibias 0
xib ibias_m vdd 0 welsh_bench_ibias

* STIMULUS
vinp inps 0 pulse({start*(0.6+level/2)} {0.6+level/2} 0 2u 2u 1 2)
vinn inns 0 pulse({start*(0.6-level/2)} {0.6-level/2} 0 2u 2u 1 2)
xsp inps inp welsh_bench_source
xsn inns inn welsh_bench_source
vclk clks 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
xck clks clk vdd 0 welsh_bench_clock
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* DEVICE UNDER TEST
xdut inp inn outp outn vcm clk ibias trim4 trim3 trim2 trim1 trim0 p2e vdd 0 welsh_sha
xlp outp vcm p2e vdd 0 welsh_bench_load
xln outn vcm p2e vdd 0 welsh_bench_load

* STUCK STATE
* Held only through the operating point. With START at 0 the supply is 0 V there anyway.
.ic v(outp)=0 v(outn)=0 v(xdut.xcore.sump)=0 v(xdut.xcore.sumn)=0

.control
save v(outp) v(outn) v(vdd) v(xdut.vbn) v(xdut.vbp) i(vib) i(vdd)
let worst = 0
let case = 1
while case <= 2
  * Case 1 ramps the supply, case 2 starts with the supply up and the held nodes at 0 V.
  if case = 2
    alterparam start = 1
    reset
  end
  tran 0.2n 6u 0 5n
  let outd = v(outp) - v(outn)
  let last = length(v(vdd)) - 1
  let vnom = v(vdd)[last]

  * SUPPLY AND BIAS AT 90 PERCENT
  let t90 = 0
  if case = 1
    let v90 = 0.9 * vnom
    meas tran tsupply when v(vdd)=$&v90 rise=1
    let t90 = tsupply
    let vbn90 = 0.9 * v(xdut.vbn)[last]
    let ib90 = 0.9 * i(vib)[last]
    let vsg90 = 0.9 * (vnom - v(xdut.vbp)[last])
    meas tran tvbn when v(xdut.vbn)=$&vbn90 rise=1
    meas tran tib when i(vib)=$&ib90 rise=1
    let vsgp = v(vdd) - v(xdut.vbp)
    meas tran tvbp when vsgp=$&vsg90 rise=1
    let tvbn_us = 1e6 * (tvbn - t90)
    let tib_us = 1e6 * (tib - t90)
    let tvbp_us = 1e6 * (tvbp - t90)
    echo "ramp_ibias_us = $&tib_us"
    echo "ramp_vbn_us = $&tvbn_us"
    echo "ramp_vbp_us = $&tvbp_us"
  end

  * HELD OUTPUT
  * Read just before each rising CLK edge, while the hold is still valid, so the figure resolves
  * one clock period. A final value away from the input counts as never settled, so a macro stuck
  * at 0 V cannot pass.
  meas tran final find outd at=5.9999u
  let settled = 0
  let n = 1
  while n < 60
    let tn = n * 100n - 0.1n
    meas tran held find outd at=$&tn
    if abs(held - final) > 1m
      let settled = (n + 1) * 100n - 0.1n - t90
    end
    let n = n + 1
  end
  if abs(final - 0.25) > 0.02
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
