# WELSH

WELSH is a fully differential sample-and-hold macro for the front of a 10-bit, 10 MS/s pipeline ADC
in a medical imaging readout chip. It is built from IHP SG13G2 sg13_lv devices at 1.2 V and uses
the pseudo flip-around technique with offset storage: in sample the op-amp sits in unity feedback
while the input capacitor C2 stores the input against the op-amp offset, with bottom-plate
sampling on the early phase p1e; in hold the second capacitor C1 flips around the op-amp for a
gain of one and the stored offset cancels. A 5-bit signed current trim, switched on only in hold,
takes out the residual offset once on the tester. The technique follows "Design of Pseudo
Flip-around Sample-Hold Circuit for 10-bit, 5-Msamples/Sec Pipeline ADC" (M. Santosh,
K. Ch. Behera, S. C. Bose), sections II and III, made fully differential.

```
            +-------------------------- welsh_sha --------------------------+
            |                                                               |
 CLK ------>| welsh_clkgen --> p1e p1 p2 (and complements) --+--> P2E ------|--> next stage
            |                                                 |             |
 IBIAS ---->| welsh_bias --> VBN VBP --+                      |             |
            |                          v                      v             |
            |   +---------------------- welsh_core -----------------------+ |
 INP, INN ->|   | S_in --> C2 --+                                         | |
            |   |               +--> summing node --> welsh_opamp ---+----|-|--> OUTP, OUTN
 VCM ------>|   | S_c1/S_flip -> C1 -+      ^            ^  ^        |    | |
            |   |                    S_fb --+----------------|--------+    | |
 TRIM4..0 ->|   |                 welsh_trim (hold only) ----+  welsh_cmfb | |
            |   +---------------------------------------------------------+ |
            +---------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.26 V |
| INP, INN | input | 1.0 Vpp differential around 0.6 V, driven from 200 ohm per side |
| OUTP, OUTN | output | Held output, valid at the falling edge of P2E, 1 pF load per side |
| VCM | input | 0.6 V. Sets the output common mode and the capacitor reset level |
| CLK | input | 10 MHz, 50% duty, 0.5 ns edges. High samples, low holds |
| IBIAS | input | 20 uA into the pin |
| TRIM4 to TRIM0 | input | Static trim code, two's complement, -16 to +15 |
| P2E | output | Next-stage sampling phase. High during hold, falls 0.3 ns to 1.0 ns before the hold ends |

The next stage must stop sampling on the falling edge of P2E. That is the moment the outputs are
valid, and S_flip still holds the op-amp in feedback until p2 falls after it.

## Results

Figures from the sign-off run recorded in doc/runs/signoff-2026-12-24.md (`bash .ci/run` on a
clean clone of commit 3f7f9e9 with an empty HOME), and for the model from the run of commit
e29e299 (doc/runs/signoff-2026-12-24-model.md), whose transistor figures are the same. The hold
and sample margins come from the loop run of commit 0c40749 (doc/runs/loop-2026-12-25.md). The
datasheet, doc/datasheet.md, gives each figure at every corner. Every row was judged at the four
locked corners (tt, ss_hot, ss_cold, ff_cold) on welsh_sha with the core extracted by Magic from
the drawn layout (capacitance only, each device's parallel fingers merged into one instance) and
the clock generator and bias as schematic, with a 20-sample mismatch run for the offset. signoff's own table labels these rows
"met on the schematic" because the clock generator and bias are not drawn. A schematic run of the
same circuit at the four corners was not made, so no schematic column is given. The SFDR and
settle decks run at the tolerances that their convergence study chose
(doc/runs/convergence-2026-12-24.md).

| Row | Limit | Extracted core, worst | Corner |
|---|---|---|---|
| SFDR, full scale, bin 31 of 64 (4.84 MHz), 1 pF load per side reset to VCM before each sample | at least 62 dB | 65.2 dB (88.4 dB at tt), 62.6 dB with the first MDAC stage as load (doc/runs/mdac-sine-2026-12-24.md) | ss_cold |
| Hold settling, 0.8 V differential step, 1 pF load per side reset to VCM before each sample | at most 0.5 mV | 0.117 mV | ss_hot |
| Output noise, estimated from .noise of both phases | at most 250 uV | 232 uV | ff_cold |
| Offset after trim, 20 mismatch samples | at most 1.0 mV | 0.209 mV | ss_hot |
| Offset before trim, 20 mismatch samples | printed | 0.301 mV | ff_cold |
| Trim range at the input | at least 3.0 mV | 3.56 mV | ff_cold |
| Phase margin in hold, sample and common mode | 55, 45, 45 degrees | 92.5, 52.6, 56.5 degrees | ff_cold, ss_cold, ff_cold |
| Power-up from zero supply | at most 5 us | 0.30 us | every corner |
| Power | at most 3.0 mW | 2.62 mW | tt |
| Staircase INL | 0.25 mV at tt, 0.49 mV | 0.18 mV, 0.18 mV | tt |
| Staircase gain (own row) | 0.995 to 1.005 | 0.9964 | tt |
| Output common mode at full scale (own rows) | at most 10 mV | 4.9 mV in sample, 5.8 mV in hold | ff_cold, ss_hot |
| Input-pair tail voltage in sample (own row) | at least 0.1 V | 0.147 V | ss_cold |
| P/N wiring capacitance balance (own row) | at most 3% | 2.04% (SUMP/SUMN) | |
| Model SFDR against the transistors', same record | at most 2 dB | 1.59 dB | tt |
| Model SNDR with noise, 4096 samples (stretch) | at least 59 dB | 62.8 dB | ss_hot |
| Trim program on the model with noise finds the noiseless code (own row) | code error 0 | 1, not met | ff_cold |

The trim program on the model picks code 12 at ff_cold where the noiseless model picks 13: the
two codes leave 136 and -101 uV, and the 32-hold means of the noisy model cannot tell them apart.
Over 100 noise seeds it errs on about a fifth of the draws at ss_cold and ff_cold, and no choice
among 32-hold means did much better (doc/notes/model-trim.md), so the row stands in
signoff/pending as out of reach with its analysis. The own rows offset_known_trimmed, offset_known_codes and
offset_known_dnl put 3 mV and then -3 mV on the input pins, which offset storage keeps as
signal, so the search at tt chooses codes +11 to +13 and -11 or -12 on ten mismatch samples and
applies them at every corner, where they leave at most 0.689 mV (ss_hot); their figures are in
the run record. The case at 5 mV near the end of
the trim range is a make target outside CI (doc/runs/offset-end-2026-12-24.md).

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the bench adds the noise of the charge frozen in sample to the hold-phase
output noise, both from .noise with static phases. The summing-node capacitance that the frozen
charge needs is measured on the extracted netlist. The clock generator rows (non-overlap, early
phase, P2E advance, hold time, edges) and the CMFB sensing row pass at every corner as well.

### The first MDAC stage

Figures from the run of commit bdef85c (doc/runs/signoff-2026-12-24-mdac.md), WELSH's core as
extracted and the stage as schematic with its decision logic as the routed netlist in the kit's
standard cells. `signoff run signoff/welsh_mdac.toml` ended SIGNOFF PASS. The amplify margin comes
from the loop run of commit 0c40749 (doc/runs/loop-2026-12-25.md). The residue error is read
at the cheapest tolerances that completed at all four corners, not at converged ones
(signoff/pending, mdac_convergence).

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Residue error over the staircase, referred to the input | 0.25 mV at tt, 0.49 mV | 0.0818 mV, 0.1077 mV | tt, ss_hot |
| Decisions at plus and minus 0.065 and 0.185 V off the ideal rule (own row) | 0 | 0 | every corner |
| Start-up from the supply at 90% (own row) | at most 5 us | 0.147 us | every corner |
| Phase margin in amplify | at least 55 deg | 94.6 deg | ff_cold |
| Common-mode margin in amplify (own row) | at least 45 deg | 65.7 deg | ff_cold |
| Late sampling phase to amplify (own row) | 0.4 to 1.5 ns | 0.458 to 0.818 ns | ff_cold, ss_hot |
| Logic bench failures, unknown outputs after reset, flow violations | 0 | 0, 0, 0 | |
| Setup and hold slack of the logic, slow and fast, 5% derate | at least 0 | 0.44 ns, 0.28 ns | |

### The drawn core, first and redrawn

signoff/welsh_core.toml passes the kit's DRC with zero errors, LVS, its core loop, supply-drop
and area rows, and its planted layout fault is caught (run of commit 3f7f9e9). The first core's
figures are from the design review of the drawn core (doc/design_review.rst, cases E1 to E3),
read from its extraction before the wiring bench existed; the redrawn core's from the wiring and
supply benches of the sign-off run.

| Figure | First core | Redrawn core |
|---|---|---|
| Size | 453.8 x 466.3 um, 211,600 um2 | 276.2 x 257.8 um, 71,199 um2 |
| Supply drop at tt, below VDD and above VSS | 59.7 and 48.6 mV | 2.75 and 2.56 mV |
| OUTP / OUTN wiring | 138 / 239 fF | 84.0 / 84.4 fF |
| C2 plates AP / AN | 137 / 171 fF | 189.0 / 188.6 fF |
| Summing nodes SUMP / SUMN | 49.6 / 55.0 fF | 87.2 / 85.4 fF |
| Inputs INP / INN | 48 / 68 fF | 47.2 / 47.2 fF |
| Op-amp outputs OAP / OAN | 195 / 293 fF | 659.5 / 659.9 fF |
| Worst P/N pair | 54% (OUTP/OUTN) | 2.04% (SUMP/SUMN) |

The two columns need not count the same shapes: the first is the review's sum over the first
extraction, the second the wiring bench's. The layout picture doc/layout.png is made by
`make doc/layout.png`.

## Use

Two commands cover the daily work. The first runs the main job, the SFDR record at the typical
corner, the second the tests:

    make sfdr
    make test

`make test` runs the unit tests of the measurement and trim programs, draws the core
(`make gds`, build/gds/welsh_core.gds), has signoff extract it and merges the parallel fingers of
each device into one instance (`make extracted`, build/extracted/welsh_core.merged.spice, see
doc/notes/ci-budget.md), builds the real-number model of the macro with Verilator (`make model`,
build/model/welsh_sha_tb, described in the design note "Real-number model"), takes the decision
logic of the first MDAC stage through the kit's OpenROAD flow and writes its routed netlist as the
SPICE subcircuit build/logic/welsh_mdac_logic.spice (`make logic`, described in the design note
"Decision logic of the first MDAC stage"), then runs `signoff run` on each configuration in
`signoff/`. `make bench-NAME CORNER=ss_hot` runs one bench at one corner. `make crossings` and
`signoff sim runs/powerup.toml powerup --corner tt_ramp_100us` are the runs outside CI, and
`make doc/layout.png` redraws the layout picture in doc/ from the GDS. `make plots RECORD=...` redraws the datasheet's plots from the last sign-off run (it needs matplotlib). `make trim32` runs the
production trim program with its 32-hold average at tt (doc/runs/trim32-2026-12-24.md).
`make convergence` repeats the tolerance study of the sfdr and settle decks
(doc/runs/convergence-2026-12-24.md), `make sfdr-amplitude` the SFDR against amplitude and input
common mode (doc/runs/sfdr-amplitude-2026-12-24.md), and `make offset-end` the trim case near
the end of the range (doc/runs/offset-end-2026-12-24.md).

## Sign-off

The whole CI run (`.ci/run`, which calls `make test`) took 40 minutes on 8 cores and 229
CPU-minutes on commit bdef85c (doc/runs/signoff-2026-12-24-mdac.md), over the budget of about 150
CPU-minutes and the bound of 200; without the MDAC stage it took 143 on commit e29e299. The
overrun stands in signoff/pending as ci_budget (doc/notes/ci-budget.md).

Two planted circuit faults (tests/faults) are [[fault]] entries of signoff/welsh.toml: a C1 unit
wired to the sampling plate, caught by the staircase gain row, and a Miller capacitor with a
digit lost, caught by the hold phase margin. The first also moves the model's figures with it,
through the capacitances that its block simulation reads (doc/runs/model-fault-2026-12-24.md).
signoff/welsh_core.toml plants a fault in the layout script.

The project needs `signoff`, the sign-off tool installed on the design machines, which judges the
benches against the locked rows of the specification, and KLayout with the PDK's PCells for the
layout. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason; CI prints that list after every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block |
| benches | ngspice testbenches and their harness |
| model | Real-number SystemVerilog model of the macro and its testbench |
| logic | Decision logic of the first MDAC stage, its testbenches, SDC and OpenROAD flow settings |
| welsh | Spectrum, staircase, offset, model and production trim programs, the MDAC stage's residue reader, and the logic's benches and SPICE conversion |
| tests | Unit tests, their inputs (tests/cases) and planted faults (tests/faults) |
| layout | klayout.db script that draws welsh_core, and the script of its picture |
| signoff | Sign-off configurations of the macro (welsh), the drawn core (welsh_core) and the first MDAC stage (welsh_mdac), the locked limits and the list of open items |
| runs | Configurations of the runs outside CI (crossings, slow power-up, 32-hold trim, convergence study, SFDR against amplitude, trim near the end of the range, the MDAC stage's first-cut benches, its comparators and its sine record) |
| doc | Datasheet and its plots, design review, design notes and records of runs |
