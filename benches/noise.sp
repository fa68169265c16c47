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
xnoise oap oan outp outn p1e p1eb p1 p1b p2 p2b p2 vdd vcms welsh_bench_core
vlinkp oap outp 0
vlinkn oan outn 0

* DC POINT OF THE HOLD PHASE
* In hold the summing nodes float, so 100 Mohm from each output gives them the DC point they would
* have kept from the sample phase, well ahead of the gate leakage of the input pair. Its pole sits
* near 1 kHz, so its noise above 100 kHz is negligible.
rholdp outp xnoise.xcore.sump 1e8
rholdn outn xnoise.xcore.sumn 1e8
.nodeset v(outp)=0.6 v(outn)=0.6 v(xnoise.xcore.sump)=0.6 v(xnoise.xcore.sumn)=0.6
.nodeset v(xnoise.xcore.xamp.start)=0 v(xnoise.xcore.xamp.det)=0

* SAMPLED CHARGE
* What the hold phase keeps of the sample phase is the charge frozen on each summing node,
* C1 (VS - VB) + C2 (VS - VA) + Cin VS, which reaches the output divided by C1. C2 equals C1, and
* Cin/C1 is measured below on a second copy of the core.
bqp qp 0 v = (2 + cin_ratio) * v(xnoise.xcore.sump) - v(xnoise.xcore.bp) - v(xnoise.xcore.ap)
bqn qn 0 v = (2 + cin_ratio) * v(xnoise.xcore.sumn) - v(xnoise.xcore.bn) - v(xnoise.xcore.an)

* SUMMING-NODE CAPACITANCE
* A second core sits at the sampling instant, S_fb open with the plates still on the input and
* VCM. Its OUTP and OUTN follow the amplifier only at DC, through 1 Mohm into 1 uF, so the CMFB
* still holds the common mode while the open-loop amplifier cannot Miller-multiply the switch.
* Differential current into its summing nodes reads C1 + C2 + Cin, and a reference of the same
* eight cap_cmim units reads C1 + C2 at this corner.
xcin cinp cinn cfixp cfixn 0 {vdd} {vdd} 0 0 {vdd} 0 vdd vcms welsh_bench_core
rfixp cinp cfixp 1meg
rfixn cinn cfixn 1meg
cfixp cfixp 0 1u
cfixn cfixn 0 1u
rcinp cinp xcin.xcore.sump 1e8
rcinn cinn xcin.xcore.sumn 1e8
icinp 0 xcin.xcore.sump dc 0 ac 0.5
icinn 0 xcin.xcore.sumn dc 0 ac -0.5
.nodeset v(cinp)=0.6 v(cinn)=0.6 v(cfixp)=0.6 v(cfixn)=0.6 v(xcin.xcore.sump)=0.6 v(xcin.xcore.sumn)=0.6
.nodeset v(xcin.xcore.xamp.start)=0 v(xcin.xcore.xamp.det)=0
xref1 cref 0 cap_cmim w=12.86u l=12.855u
xref2 cref 0 cap_cmim w=12.86u l=12.855u
xref3 cref 0 cap_cmim w=12.86u l=12.855u
xref4 cref 0 cap_cmim w=12.86u l=12.855u
xref5 cref 0 cap_cmim w=12.86u l=12.855u
xref6 cref 0 cap_cmim w=12.86u l=12.855u
xref7 cref 0 cap_cmim w=12.86u l=12.855u
xref8 cref 0 cap_cmim w=12.86u l=12.855u
iref 0 cref dc 0 ac 1
rref cref 0 1e9

.control
* CAPACITANCE AT 1 MHZ
op
let cinstart = v(xcin.xcore.xamp.start)
let cincm = 0.5 * (v(cinp) + v(cinn))
let cinsum = 0.5 * (v(xcin.xcore.sump) + v(xcin.xcore.sumn))
echo "cin_start_v = $&cinstart"
echo "cin_sum_cm_v = $&cinsum"
ac lin 1 1meg 1meg
let ctotal = real(1 / (2 * pi * 1e6 * abs(v(xcin.xcore.sump) - v(xcin.xcore.sumn))))
let cplates = real(1 / (2 * pi * 1e6 * abs(v(cref))))
let cin = ctotal - cplates
let ratio = 2 * cin / cplates
let cin_ff = 1e15 * cin
let plates_pf = 1e12 * cplates
echo "cin_ff = $&cin_ff"
echo "c1_c2_pf = $&plates_pf"
echo "cin_ratio = $&ratio"
alterparam cin_ratio = $&ratio
reset

* HOLD PHASE
op
let hold_start = v(xnoise.xcore.xamp.start)
let hold_cm = 0.5 * (v(outp) + v(outn))
let hold_sum = 0.5 * (v(xnoise.xcore.sump) + v(xnoise.xcore.sumn))
let hold_tail = v(xnoise.xcore.xamp.tail)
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
let sample_start = v(xnoise.xcore.xamp.start)
let sample_cm = 0.5 * (v(outp) + v(outn))
let sample_sum = 0.5 * (v(xnoise.xcore.sump) + v(xnoise.xcore.sumn))
let sample_tail = v(xnoise.xcore.xamp.tail)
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
let good = good & (op1.cinstart lt 0.1)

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
