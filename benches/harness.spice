* Testbench parts around welsh_sha. Kit devices throughout, so the next stage loads the macro
* with real switch charge and the pin currents come from real mirrors.

* IBIAS SOURCE
* The reference is ideal, the mirror is not, so the pin sees a real PMOS output on a ramping supply.
* The reference scales with the supply up to its 20 uA at vdd, so it forces nothing into an unpowered chip.
.subckt welsh_bench_ibias IBIAS VDD VSS
gref ref VSS VDD VSS {20u/vdd}
xmref ref ref VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmout IBIAS ref VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
.ends welsh_bench_ibias

* CLOCK DRIVER
.subckt welsh_bench_clock CLKIN CLK VDD VSS
xbuf CLK CLKIN VDD VSS sg13g2_buf_4
.ends welsh_bench_clock

* NEXT STAGE
* One side of the next stage: 1 pF of cap_cmim onto OUT while P2E is high, plate reset to VCM otherwise.
.subckt welsh_bench_load OUT VCM P2E VDD VSS
xinv P2EB P2E VDD VSS sg13g2_inv_2
xsn OUT P2E PLATE VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xsp OUT P2EB PLATE VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xrn VCM P2EB PLATE VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp VCM P2E PLATE VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xc PLATE VCM cap_cmim w=25.8u l=25.8u
.ends welsh_bench_load

* SIGNAL SOURCE IMPEDANCE
.subckt welsh_bench_source SRC PIN
rs SRC PIN 200
.ends welsh_bench_source

* MACRO IN ITS SURROUNDINGS
* The deck supplies VDD (the macro alone, for its power), VDDB (bias mirror, clock buffer and next
* stage), VCMS, the two input sources, the square clock and the trim pins.
.subckt welsh_bench INPS INNS CLKS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN P2E VDD VDDB VCMS
rvcm VCMS vcm 10
xib ibias_source VDDB 0 welsh_bench_ibias
vib ibias_source ibias 0
xsp INPS inp welsh_bench_source
xsn INNS inn welsh_bench_source
xck CLKS clk VDDB 0 welsh_bench_clock
xdut inp inn OUTP OUTN vcm clk ibias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 P2E VDD 0 welsh_sha
xlp OUTP vcm P2E VDDB 0 welsh_bench_load
xln OUTN vcm P2E VDDB 0 welsh_bench_load
.ends welsh_bench

* AROUND THE CORE
* Bias, zero input through the source impedance, and the next stage on OUTP and OUTN with its
* switch at LOAD, for a deck that instantiates welsh_core itself. The deck names the core's
* inner nets, which the extraction keeps only when the core is instantiated there.
.subckt welsh_bench_core INP INN VCM OUTP OUTN VBN VBP LOAD VDD VCMS
rvcm VCMS VCM 10
xib ibias VDD 0 welsh_bench_ibias
xbias ibias VBN VBP VDD 0 welsh_bias
xsp VCM INP welsh_bench_source
xsn VCM INN welsh_bench_source
xlp OUTP VCM LOAD VDD 0 welsh_bench_load
xln OUTN VCM LOAD VDD 0 welsh_bench_load
.ends welsh_bench_core
