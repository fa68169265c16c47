# WELSH

WELSH is a fully differential sample-and-hold macro for the front of a 10-bit, 10 MS/s pipeline ADC
in a medical imaging readout chip. It is built from IHP SG13G2 sg13_lv devices at 1.2 V and uses
the pseudo flip-around technique with offset storage: in sample the op-amp sits in unity feedback
while the input capacitor C2 stores the input against the op-amp offset, with bottom-plate
sampling on the early phase p1e; in hold the second capacitor C1 flips around the op-amp for a
gain of one and the stored offset cancels. A 5-bit signed current trim, switched on only in hold,
takes out the residual offset once on the tester.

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

RESULTS_TABLE

## Use

Two commands cover the daily work. The first runs the main job, the SFDR record at the typical
corner, the second the tests:

    make sfdr
    make test

`make test` runs the unit tests of the measurement and trim programs, then `signoff run` on each
configuration in `signoff/`. `make bench-NAME CORNER=ss_hot` runs one bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which judges the
benches against the locked rows of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason; CI prints that list after every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block |
| benches | ngspice testbenches and the offset command bench |
| welsh | Spectrum, staircase and production trim programs |
| tests | Unit tests, their inputs (tests/cases) and planted faults (tests/faults) |
| signoff | Sign-off configuration, the locked limits and the list of open items |
| doc | Design review, design notes and records of runs outside CI |
