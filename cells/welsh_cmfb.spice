.subckt welsh_cmfb OUTP OUTN VCM CMG VBN VBP VDD VSS

* SENSE DIVIDERS
* Each output and VCM reach their pair through the same 1:2 divider to VDD, so the gates sit
* a third of the way from VCM to VDD and the pairs see two thirds of the swing. The capacitors
* keep the ratio flat, with C2 well above the gate so its share does not matter.
XR1 OUTP SENP VSS rppd w=0.5u l=192u b=0 $ 100k
XR2 SENP VDD VSS rppd w=0.5u l=384u b=0 $ 200k, 2 uA from the output
XR3 OUTN SENN VSS rppd w=0.5u l=192u b=0 $ matches XR1
XR4 SENN VDD VSS rppd w=0.5u l=384u b=0 $ matches XR2
XR5 VCM SENV VSS rppd w=0.5u l=192u b=0 $ matches XR1
XR6 SENV VDD VSS rppd w=0.5u l=384u b=0 $ matches XR2
XC1 OUTP SENP cap_cmim w=23.1u l=23.1u $ 800 fF, large against the wiring on SENP so the two sides divide alike
XC2 SENP VDD cap_cmim w=16.35u l=16.35u $ 400 fF, R2 C2 = R1 C1
XC3 OUTN SENN cap_cmim w=23.1u l=23.1u $ matches XC1
XC4 SENN VDD cap_cmim w=16.35u l=16.35u $ matches XC2
XC5 VCM SENV cap_cmim w=23.1u l=23.1u $ matches XC1
XC6 SENV VDD cap_cmim w=16.35u l=16.35u $ matches XC2

* SENSING PAIRS
* Pair A compares OUTP with VCM and pair B OUTN with VCM. Every source has its own tail and
* XR7/XR8 set the linear range, so the differential swing of the held output only trades
* current between the pairs and the sum into DP stays put.
XM1 DP SENP SPA VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ sources at 0.33 to 0.46 V, headroom for the cascodes and under DP
XM2 DR SENV SRA VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches XM1
XM3 DP SENN SPB VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches XM1
XM4 DR SENV SRB VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches XM1
XR7 SPA SRA VSS rppd w=1u l=24u b=0 $ 6.3k, sensing gain for the common mode at full scale, loop_cm still above 50 deg at ff
XR8 SPB SRB VSS rppd w=1u l=24u b=0 $ matches XR7

* TAIL CASCODES
* The loads carry a share of the op-amp tail, whose drain sits one pair Vgs below VCM, while the
* pair sources here sit a third of the way up to VDD. XM15 to XM18 run at the op-amp pair's
* density with their gates on VCM, so every tail here sees the drain voltage of the op-amp tail
* and both move alike with process, supply and temperature.
XM5 TPA VBN VSS VSS sg13_lv_nmos w=6.7u l=1u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u $ 1.34 bias units, 28 uA at the drain level of the op-amp tail
XM6 TRA VBN VSS VSS sg13_lv_nmos w=6.7u l=1u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u $ matches XM5
XM7 TPB VBN VSS VSS sg13_lv_nmos w=6.7u l=1u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u $ matches XM5
XM8 TRB VBN VSS VSS sg13_lv_nmos w=6.7u l=1u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u $ matches XM5
XM15 SPA VCM TPA VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u $ op-amp pair density at 28 uA, so TPA sits at the level of TAIL
XM16 SRA VCM TRA VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u $ matches XM15
XM17 SPB VCM TPB VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u $ matches XM15
XM18 SRB VCM TRB VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 as=2.18p ad=2.18p ps=13.48u pd=13.48u $ matches XM15

* LOAD DIODES
* XM14 returns half of the REF current to DP, so XM9 carries half of the balance current and
* falls to about 5% of it once the output common mode is 0.25 V low, even with a full-scale
* held output. The always-on sinks in the op-amp then pull X1 down.
* At balance XM9 carries (2 x 28 + 1.8)/2 = 29 uA and the loads need (864 - 10)/2 + 24 - 4.5
* = 446 uA (tail share, start-up sink, trim current in), so the loads are 15.5 times XM9.
XM9 DP CMG VDD VDD sg13_lv_pmos w=4.8u l=0.6u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 1:15.5 to XM5/XM6 of the op-amp, at their L
XM14 DP REFG VDD VDD sg13_lv_pmos w=4.8u l=0.6u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ half of XM10
XM10 DR REFG VDD VDD sg13_lv_pmos w=9.6u l=0.6u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u $ twice XM9 for twice its current, equal drain levels

* LEVEL SHIFT
* XM11 pulls 1.8 uA through XR9, which holds DP 0.2 V above CMG. The upper pair device keeps
* its drain at full scale at ss, where CMG sits at 0.45 V. XC7 shorts XR9 above a few MHz,
* because the diode with a gate resistor otherwise acts as an inductor with the load gates.
XR9 DP CMG VSS rppd w=0.5u l=210u b=0 $ 110k
XC7 DP CMG cap_cmim w=18.2u l=18.2u $ 0.5 pF
XM11 CMG VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a tenth of a bias unit
XR10 DR REFG VSS rppd w=0.5u l=210u b=0 $ matches XR9
XC8 DR REFG cap_cmim w=18.2u l=18.2u $ matches XC7
XM12 REFG VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XM11
.ends welsh_cmfb
