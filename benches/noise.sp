WELSH output noise, estimated from .noise in the sample and hold phases
.include $ROOT/benches/harness.spice
.param cin_ratio=0.4
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcms 0 0.6

* NOISE REFERENCE
* .noise needs an input source with an AC value, and no input of the core may carry one.
vref nref 0 dc 0 ac 1
rnref nref 0 1k

* PHASES
* Static levels, hold first because its operating point converges without help. The sample
* phase is set by alter before its analysis.
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* CORE UNDER TEST
* OAP and OAN are joined to OUTP and OUTN as in the macro.
xfix inp inn vcm outp outn vbn vbp p2 vdd vcms welsh_bench_core
xcore inp inn outp outn oap oan vcm p1e p1eb p1 p1b p2 p2b 0 0 0 0 0 vbn vbp vdd 0 welsh_core
vlinkp oap outp 0
vlinkn oan outn 0

* DC POINT OF THE HOLD PHASE
* In hold the summing nodes float, so a noiseless 100 Mohm conductance from each output gives
* them the DC point they would have kept from the sample phase. Resistors of 1 Gohm let leakage at
* ff and 27 C lift the summing nodes 60 mV off VCM, and a lower resistor would add its own noise.
* The summing-node common mode is printed below.
gholdp outp xcore.sump outp xcore.sump 1e-8
gholdn outn xcore.sumn outn xcore.sumn 1e-8
.nodeset v(outp)=0.6 v(outn)=0.6 v(xcore.sump)=0.6 v(xcore.sumn)=0.6
.nodeset v(xcore.xamp.start)=0 v(xcore.xamp.det)=0

* SAMPLED CHARGE
* What the hold phase keeps of the sample phase is the charge frozen on each summing node,
* C1 (VS - VB) + C2 (VS - VA) + Cin VS, which reaches the output divided by C1. C2 equals C1, and
* Cin/C1 is measured below on the same core.
bqp qp 0 v = (2 + cin_ratio) * v(xcore.sump) - v(xcore.bp) - v(xcore.ap)
bqn qn 0 v = (2 + cin_ratio) * v(xcore.sumn) - v(xcore.bn) - v(xcore.an)

* SUMMING-NODE CAPACITANCE
* A differential AC current into the summing nodes in hold gives, from the summing-node and
* output voltages, C1 + C2 + Cin and C1 (with the off switch S_fb) on this netlist. A reference
* of the four cap_cmim units of C2 gives C2 at this corner.
icinp 0 xcore.sump dc 0 ac 0.5
icinn 0 xcore.sumn dc 0 ac -0.5
xref1 cref 0 cap_cmim w=12.86u l=12.855u
xref2 cref 0 cap_cmim w=12.86u l=12.855u
xref3 cref 0 cap_cmim w=12.86u l=12.855u
xref4 cref 0 cap_cmim w=12.86u l=12.855u
iref 0 cref dc 0 ac 1
rref cref 0 1e9

.control
* CAPACITANCE AT 10 MHZ
* Near the hold crossover the summing node still moves, out of phase with the output, so
* 0.5 / (j w) = Ctotal vS - C1 vO splits into its real and imaginary parts.
op
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let qreal = 0
let qimag = -0.5 / w
let vs = v(xcore.sump)
let vo = v(outp)
let det = real(vs) * imag(vo) - imag(vs) * real(vo)
let ctotal = (qreal * imag(vo) - qimag * real(vo)) / det
let cone = (qreal * imag(vs) - qimag * real(vs)) / det
let ctwo = real(1 / (w * abs(v(cref))))
let cin = ctotal - cone - ctwo
let ratio = cin / cone
let cin_ff = 1e15 * cin
let c1_pf = 1e12 * cone
let c2_pf = 1e12 * ctwo
echo "cin_ff = $&cin_ff"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "cin_ratio = $&ratio"
set cin_ff = "$&cin_ff"
alterparam cin_ratio = $&ratio
reset

* HOLD PHASE
op
let hold_start = v(xcore.xamp.start)
let hold_cm = 0.5 * (v(outp) + v(outn))
let hold_sum = 0.5 * (v(xcore.sump) + v(xcore.sumn))
let hold_tail = v(xcore.xamp.tail)
noise v(outp,outn) vref dec 20 100k 10G
let hold_uv = 1e6 * onoise_total
set hold_uv = "$&hold_uv"

* SAMPLE PHASE
alter vp1e dc = $&supply
alter vp1eb dc = 0
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
op
let sample_start = v(xcore.xamp.start)
let sample_cm = 0.5 * (v(outp) + v(outn))
let sample_sum = 0.5 * (v(xcore.sump) + v(xcore.sumn))
let sample_tail = v(xcore.xamp.tail)
noise v(qp,qn) vref dec 20 100k 10G
let sample_uv = 1e6 * onoise_total
set sample_uv = "$&sample_uv"

* STATE
* A start-up device left on, or a common mode away from VCM, is a false balance, and no figure
* is printed from it.
echo "sample_start_v = $&op3.sample_start"
echo "sample_output_cm_v = $&op3.sample_cm"
echo "sample_sum_cm_v = $&op3.sample_sum"
echo "sample_tail_v = $&op3.sample_tail"
echo "hold_start_v = $&op2.hold_start"
echo "hold_output_cm_v = $&op2.hold_cm"
echo "hold_sum_cm_v = $&op2.hold_sum"
echo "hold_tail_v = $&op2.hold_tail"
let good = (op3.sample_start lt 0.1) & (op2.hold_start lt 0.1)
let good = good & (abs(op3.sample_cm - 0.6) lt 0.03) & (abs(op2.hold_cm - 0.6) lt 0.03)
let good = good & (abs(op3.sample_sum - 0.6) lt 0.05) & (abs(op2.hold_sum - 0.6) lt 0.05)
let good = good & ($cin_ff gt 0) & ($cin_ff lt 1000)

* TOTAL
* The two parts come from independent moments of the cycle, so they add in power.
let total = sqrt($sample_uv^2 + $hold_uv^2)
echo "sample_uv = $sample_uv"
echo "hold_uv = $hold_uv"
if good
  echo "output_uv = $&total"
end
.endc
.end
