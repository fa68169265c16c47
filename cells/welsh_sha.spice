.subckt welsh_sha INP INN OUTP OUTN VCM CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 P2E VDD VSS
xclk CLK P1E P1EB P1 P1B P2 P2B P2E VDD VSS welsh_clkgen
xbias IBIAS VBN VBP VDD VSS welsh_bias
xcore INP INN OUTP OUTN OUTP OUTN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS welsh_core
.ends welsh_sha
