Design review
=============

The plan of WELSH was reviewed before any circuit was drawn, by reviewers who had only the
specification, the locked limits and the plan. They worked concrete cases through it and reported
the faults they could show. A second review of the plan followed the first circuit, and a review
of the first circuit itself (cases D1 to D5) followed that. Each case below was fixed in the plan or
the circuit, and the last column names the run that keeps it covered. Case D4 (the offset row never
exercises the trim, so a disconnected trim or TRIM0 and TRIM1 swapped would pass) is covered by
the rows offset_known_trimmed, offset_known_codes and offset_known_dnl. They put 3 mV and then
-3 mV on the input pins, so the search at tt must choose codes near +8 and -8
(doc/runs/offset-known-2026-12-23.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 32-sample trim search per code in ngspice costs about 840 CPU-minutes for the offset row
       alone, far beyond the CI budget.
     - serious
     - One transient steps the trim code once per clock and reads one settled hold per code
       (0, +15 and -16, then the estimate and its neighbours). The chosen code is applied at the
       row's corner in a second short transient. ngspice devices are silent in transient, so the
       32-sample average is exercised on the model and in the unit tests of the trim program.
     - Bench ``offset``: one run takes 41 to 45 s on a loaded machine. The whole CI run took
       17 min 47 s and 126 CPU-minutes on 8 cores (doc/runs/signoff-2026-12-23.md).
   * - R2
     - With a permanent 1 pF load in sample, the op-amp drives about 3.4 pF and the sample-phase
       margin at ss_cold falls to about 41 degrees.
     - serious
     - The next-stage load is switched in only during hold. Second-stage gm at least 4.3 mS. S_fb
       is NMOS 16/0.28 um with PMOS 4/0.13 um, about 250 ohm at 0.6 V. An 800 ohm S_fb that filtered
       more of the frozen op-amp noise was tried and cost 17 dB of SFDR at the ss corners.
     - Row ``phase_margin_sample`` at every corner, with the load switched off in sample.
   * - R3
     - At power-up the outputs and summing nodes can sit at 0 V with the input pair off, a stable
       state the CMFB cannot leave.
     - serious
     - A start-up device pulls the first-stage outputs down while the output common mode is low.
       It regulated the outputs at its own threshold in sample, so always-on sinks of one bias
       unit on the first-stage outputs now make the DC state unique, and the detector only speeds
       up power-up.
     - Bench ``powerup``, case ``stuck`` (outputs and summing nodes started at 0 V).
   * - R4
     - A wide-swing mirror biased from its own outputs has a zero-current state.
     - serious
     - ``welsh_bias`` is self-biased from the IBIAS branch. The testbench feeds IBIAS from a PMOS
       mirror on the ramped supply.
     - Bench ``powerup``, case ``ramp``, which prints the time each bias reaches 90%.
   * - R5
     - A 100 ohm S_fb brings the summing node to about 0.7 pF and the noise at ss_hot over 250 uV.
     - moderate
     - Summing-node capacitance budgeted at 0.4 pF together with S_fb. The plan's formula left out
       the second stage, so Cc is now 8.45 pF, 4 pF sits across the outputs and S_fb is about
       250 ohm.
       The noise bench measures the summing-node capacitance on the netlist it simulates (D2).
     - Bench ``noise``, which prints the sample and hold parts.
   * - R6
     - A 0.8 V step at the output would mean holding +-0.8 V, outside the swing at 1.14 V.
     - moderate
     - The input steps by 0.8 V between samples, so the held output alternates between -0.4 V and
       +0.4 V. A full-scale case is printed beside it.
     - Bench ``settle``.
   * - R7
     - At full scale the CMFB pairs cannot follow the outputs at ss_cold, and a trim that switched
       common-mode current would walk the output common mode during hold.
     - moderate
     - The CMFB senses the average of the outputs, so it sees no differential swing. The trim keeps
       its common-mode current constant in both phases for every code.
     - Bench ``cmfb`` (sensing gain at full scale against rest, own row ``cmfb_sensing``) and
       bench ``loop_cm`` at rest and with a full-scale held output.
   * - 2.1
     - The main figure, SFDR after extraction, is never measured. Layout coupling could cost
       several dB while the only extracted row, the core loop margin, still passes.
     - serious
     - An SFDR row is planned for the configuration of the drawn core, running the sfdr bench
       on welsh_sha with the extracted core.
     - Not built yet (the core is not drawn). Listed in ``signoff/pending``.
   * - 2.2
     - Outputs are valid at the end of p2, but p2 is not a port. A next stage with its own clock
       generator may sample after S_flip opens or after S_fb starts to collapse the output.
     - serious
     - The clock generator makes an early hold phase, P2E, which falls before p2. WELSH exports
       it, and the next stage must stop sampling on its falling edge.
     - Every transient bench loads the outputs through a switch on P2E and reads the held value
       where P2E falls.
   * - 2.3
     - No row checks that the gain is one, or even positive. INL removes the slope, and SFDR,
       settling and offset are blind to gain and polarity.
     - serious
     - The staircase fit reports its signed slope.
     - Own row ``gain``, 0.995 to 1.005 at every corner.
   * - 2.4
     - Integrating the output noise in sample misses the charge frozen on the capacitors, so the
       noise reads far too low.
     - serious
     - The sample part is the noise of the frozen summing-node charge, C1 (VS - VB) + C2 (VS - VA)
       + Cin VS, divided by C1, added in power to the hold output noise.
     - Bench ``noise``.
   * - D1
     - The CMFB of two pairs sat at VCM, where the tails had no headroom at ss_cold, and its
       diode-to-load ratio was trimmed at tt. The output common mode missed VCM by up to 60 mV,
       which starves the input pair in sample.
     - serious
     - Two pairs whose gates sit a third of the way from VCM to VDD through matched rppd dividers,
       with the diode ratio derived from the balance currents (doc/notes/cmfb-two-pairs.md). Their
       tails are cascoded to the drain level of the op-amp tail, so the balance holds at ff, 85 C
       and 1.14 V (doc/notes/extracted-common-mode.md).
     - Own rows ``output_cm_sample``, ``output_cm_hold`` (bench ``settle``, full scale) and
       ``tail_headroom`` (bench ``noise``, sample operating point) at every corner.
   * - D2
     - Settling and noise had almost no margin for extraction, and the noise bench took the
       summing-node capacitance at its budget instead of measuring it.
     - serious
     - The noise bench measures Cin on the simulated netlist at each corner (122 to 225 fF on the
       schematic, against the 400 fF budget). settle, noise and sfdr are crossing benches. A
       larger first stage with Cc of 8.45 pF and 4 pF across the outputs won the margin at the
       crossing ff, 85 C and 1.14 V (doc/notes/noise.md).
     - Locked rows ``noise`` and ``settling`` on the extracted core, and ``make crossings``.
   * - D3
     - The loop benches rebuilt welsh_core from its leaf cells, so after drawing they still judged
       the schematic, and a drawn core that lost a Miller capacitor would still pass.
     - serious
     - welsh_core brings out OAP and OAN, welsh_sha joins them to OUTP and OUTN, and every loop
       deck instantiates welsh_core with its probe between them.
     - ``loop_hold``, ``loop_sample``, ``loop_cm`` and ``core_loop`` on the extracted core, and
       the layout fault of signoff/welsh_core.toml.
   * - D5
     - AC and noise benches reached their operating point only through the transient fallback,
       and the noise bench printed nothing of its state.
     - moderate
     - Every AC and noise bench prints START, the output and summing-node common mode and, in the
       noise bench, the tail voltage, and withholds its figure when one of them is off. The hold
       operating points now converge directly. The sample-phase point still needs the fallback at
       some corners.
     - The printed state of ``noise``, ``loop_hold``, ``loop_sample`` and ``loop_cm``.

Review of the drawn core and the model
--------------------------------------

A third review read the first drawn core, its extraction and the model-agreement attempts, and
ran the SFDR deck with tighter tolerances. The core was redrawn about one mirror axis (commit
83d69cd and after). The figures below come from runs of the redrawn core at tt by hand
(``signoff sim``, 2026-12-24) unless the record named says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Both supplies reached the devices through one 0.4 um Metal3 trunk and single-cut vias. A
       resistance extraction of that core read 59.7 mV below VDD and 48.6 mV above VSS at tt.
     - serious
     - A Metal4 shield of VSS and VDD strips over every row and channel, ending on a ring of
       Metal5 and TopMetal1 whose ports sit at the middle of its lower side. Every supply source
       strip has its own stack, wide sources are strapped at both ends of their strips, and each
       channel runs its supply rail on the side its pins come from. 2.75 mV below VDD and
       2.56 mV above VSS at tt with 1.99 mA in the core (doc/notes/resistance-extraction.md,
       doc/notes/hold-settling.md for the op-amp's current).
     - Own row ``core_supply_drop`` of signoff/welsh_core.toml, at most 5 mV, on a resistance
       extraction of the same GDS.
   * - E2
     - The halves were not mirror images. OUTP and OUTN differed by 54% in wiring capacitance,
       the C2 plates by 22%, the summing nodes by 10%.
     - serious
     - Every row is its left half, a centre and the mirror image of the left half with each
       device's partner. Matched pairs are quads in two rows, the input pair with dummies. Shared
       nets rise on mirrored pairs of risers. Each summing-node strap runs between a C2 track and
       a C1 track of its side. The worst pair now differs by 2.04% (SUMP/SUMN, 87.2 against
       85.4 fF, mostly 4.0 fF from SUMP to a VBN rail in the channel over the pair).
     - Own row ``wiring_balance`` of signoff/welsh.toml, at most 3%, read from the netlist that
       the benches simulate.
   * - E3
     - 0.212 mm2, 85% empty.
     - serious
     - Rows under the sampling array, the Miller capacitors and the CMFB capacitors, with the
       routing on Metal2 and Metal3 under the Metal4 shield. 71,199 um2 (276.2 x 257.8 um). The
       plan's target of 50,000 um2 is not reached, because the rows of the bias, trim and
       second-stage devices are wider than the Miller capacitors and the trim logic needs a row of
       its own above them.
     - Goal on ``welsh_core.area_um2`` of at most 80,000 um2 in signoff/welsh_core.toml.
   * - E4
     - No guard ring round the input pair, clocked PMOS wells next to it and clock rails under it.
     - moderate
     - A p+ ring round the input pair, its cascodes and dummies. An n+ ring in the well of the
       PMOS switch row. The switch rows, and with them every clock rail, sit below the sinks and
       the tail, and clocks rise on risers at the outer ends of the rows.
     - DRC and LVS of signoff/welsh_core.toml; the offset and SFDR rows on the new extraction.
   * - E5
     - The SFDR record was not converged: at tt it read 81.9 dB as it stood and 75.8 dB with the
       step held to 0.05 ns, and reltol=1e-4 stopped at ff_cold. The settle deck's 5 ns step
       hid part of the error too.
     - serious
     - A study of both decks over the step limit at the four corners (``make convergence``,
       welsh/convergence.py), recorded in doc/runs/convergence-2026-12-24.md. The settle deck
       keeps a 0.2 ns step, which showed that the hold had read 0.92 mV at ss_hot on the
       earlier op-amp (doc/notes/hold-settling.md, fixed in the op-amp). At reltol=1e-3 the
       SFDR ladder never agreed at tt, where the spurs are about 20 uV, so the SFDR ladder
       climbs at reltol=1e-4. The sfdr bench runs one record a corner at the chosen setting
       and then the model on it, and prints ``model_delta_db``; the model bench's own record
       is gone.
     - The recorded study, cited in the sfdr and settle decks; the sfdr, settling and
       model_agreement rows on the chosen settings.
   * - E6
     - The model's tracking term was a lag through a constant capacitance, fitted to the held
       output of ramps, so it had the wrong tracking distortion wherever the input switch's own
       charge, drawn through the 200 ohm source, shaped it.
     - serious
     - The model integrates each side's sampling network by backward Euler in 2 ps steps over
       the last 6 ns of the sample phase, along the input rebuilt from its value, slope and
       curvature: 200 ohm into the input node, the switch's conductance into the plate node,
       with the summing node held at VCM. The conductance and both node capacitances come from a
       block deck on the same netlist (benches/sampling.sp) as tables over 25 input levels
       (doc/notes/model.md). In the sign-off run of commit e29e299 the model came within 1.59,
       0.06, 0.13 and 0.43 dB of the transistors' record at tt, ss_hot, ss_cold and ff_cold
       (doc/runs/signoff-2026-12-24-model.md). At tt it carries less than half the transistors'
       HD3 (doc/notes/model-agreement.md).
     - ``model_agreement`` at every corner, from the sfdr bench's converged record; the model's
       pytest cases against a linear network in closed form and a nonlinear one integrated
       independently.
   * - E7
     - At ss_cold the full-scale SFDR was set by HD5 while HD3 at -6 dBFS was as large in
       volts as at full scale: the linearity leaned on a cancellation in the input switch.
     - moderate
     - The input switch resized for a flat tracking delay, NMOS 280/0.4 um and PMOS 60/0.3 um
       with half-size dummies (doc/notes/input-switch-size.md, seven recorded attempts). On the
       extracted core at ss_cold HD3 now falls from 276 uV at full scale to 54 uV at -6 dBFS.
       The full-scale SFDR at ss_cold stays near 65 dB, below the 66 dB that the review asked
       to keep; the attempts are in the note.
     - ``make sfdr-amplitude``, recorded in doc/runs/sfdr-amplitude-2026-12-24.md, and the
       datasheet's SFDR against amplitude and input common mode.
   * - E8
     - The loop decks injected the probe current in common mode, so each differential margin
       was the voltage ratio's, 4 to 13 degrees high (found after the sign-off runs).
     - moderate
     - Current injected in antiphase.
     - tests/test_loop_probe.py, a loop of known margin.

Review of the plan for the MDAC stage
-------------------------------------

A fourth review read the plan of the first MDAC stage before any of it was drawn. The figures
below come from the sign-off run recorded in doc/runs/signoff-2026-12-24-mdac.md unless the case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A transfer row against 2 Vin - D Vref, with Vin the staircase source, charged WELSH's
       gain to the stage, and an ideal D counted a legal decision at plus or minus 0.125 V as
       250 mV of error.
     - serious
     - The residue is compared with G (2 Vheld - D Vref), with Vheld WELSH's held output at
       P2E's fall in the same run and D the stage's own registered code (welsh/mdac.py). The
       staircase runs in order, so every step is 31 mV or less and WELSH's settling after a
       large step, which its own settle row judges, is not charged to the stage. Worst error
       0.0818, 0.1077, 0.0928 and 0.0880 mV at tt, ss_hot, ss_cold and ff_cold, referred to the stage input.
     - ``mdac_function_typical`` and ``mdac_function``; the pytest cases of welsh/mdac.py,
       among them a legal decision at 0.25 V that counts as no error.
   * - M2
     - The converged SFDR record and the stage's benches would take CI past 200 CPU-minutes.
     - serious
     - One converged record serves the SFDR and model rows; the thresholds are read from the
       staircase and the start-up from its supply ramp, all in one transient. The plan's 15
       CPU-minutes for the stage did not hold: WELSH and the stage together have about 770
       transistors, and the staircase costs about 14 CPU-minutes a corner at gear with a 0.5 ns
       step, the cheapest tolerances that completed at all four corners; trapezoidal integration,
       at half the cost, stopped at both cold corners (doc/runs/convergence-mdac-2026-12-24.md).
       The stage's benches and flow took about 61 CPU-minutes of CI and the whole run 229, over
       the budget and the bound of 200; the case stays open in signoff/pending as ci_budget
       (doc/notes/ci-budget.md).
     - The recorded CPU time of the whole CI run, doc/runs/signoff-2026-12-24-mdac.md.
   * - M3
     - Selects on the mid reference in sample would tie WELSH's output to VCM; a flop on CLK
       or P2E would register comparators still in reset; a range is no SDC bound.
     - serious
     - The logic takes the comparator outputs, amplify (the stage's S2) and RSTN. Its selects
       are one-hot, off outside amplify and at reset, and break-before-make; D1 D0 are
       registered at amplify's fall. The SDC bounds the comparators-to-selects path by 1.2 ns:
       LATCH rising to amplify rising at ss_cold, 1.81 ns (``mdac_clkgen.window_ns``), less the
       comparators' 0.57 ns resolution at 10 mV there (runs/comparator.toml). Amplify starts
       with the plates floating.
     - ``mdac_logic_bench``, ``mdac_logic_reset``, ``mdac_flow_setup_slack`` (0.44 ns at the
       slow corner), the planted fault tests/faults/mdac_plus_from_high_alone.patch, and
       ``mdac_transfer`` with the routed logic in the run.
   * - M4
     - XSPICE bridges of 1 ns default delay in a path of 1 to 2 ns.
     - moderate
     - The transistor benches run the flow's routed netlist as the kit's standard cells
       (build/logic/welsh_mdac_logic.spice, written by ``make logic``); no bridge and no ideal
       switch is in any stage deck.
     - ``mdac_transfer`` and ``mdac_clkgen``, which load LATCH and S2 with the real cells.
   * - M5
     - welsh_mdac had only RESP and RESN, so a loop bench could break the loop only in a copy,
       and floating plates would give a feedback factor near 0.64.
     - serious
     - welsh_mdac_core brings the op-amp outputs OAP and OAN out beside RESP and RESN, joined in
       welsh_mdac. The loop decks force amplify and D = +1 and print the state that defines
       the operating point: a feedback factor of 0.331 at tt, not 0.64.
     - ``mdac_phase_margin`` (94.6 deg worst) and the own row ``mdac_cm_margin``
       (65.7 deg worst).
