.subckt welsh_cmfb OUTP OUTN VCM CMG VBN VBP VDD VSS

* HALF-SWING DIVIDERS
XR1 OUTP SENP VSS rppd w=0.5u l=192u b=0 $ 100k, costs the second stage under 1 dB of gain
XR2 SENP VCM VSS rppd w=0.5u l=192u b=0 $ matches XR1 for half the swing
XR3 OUTN SENN VSS rppd w=0.5u l=192u b=0 $ matches XR1
XR4 SENN VCM VSS rppd w=0.5u l=192u b=0 $ matches XR1

* SENSING PAIRS
* Each pair is coupled through a resistor with a tail under each source. The
* degeneration carries the 125 mV per side, so the devices can run at low
* gate drive and leave the tails saturated with a 0.6 V common mode.
XM1 CMG SENP SRCP VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ low Vgs, small gate so the divider pole stays high
XM2 REF VCM SRCPR VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM1
XM3 CMG SENN SRCN VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM1
XM4 REF VCM SRCNR VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM1
XR5 SRCP SRCPR VSS rppd w=0.5u l=38u b=0 $ 10k keeps the pair linear past 125 mV
XR6 SRCN SRCNR VSS rppd w=0.5u l=38u b=0 $ matches XR5
XM5 SRCP VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a bias unit, 10 uA
XM6 SRCPR VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM5
XM9 SRCN VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM5
XM10 SRCNR VBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matches XM5

* LOAD DIODES
* XM7 against the first-stage loads sets their current when the pairs balance.
* The ratio was trimmed for an output common mode of 0.60 V at tt, so keep it
* with the load size.
XM7 CMG CMG VDD VDD sg13_lv_pmos w=3.8u l=0.75u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u $ 1:12.6 to the loads
XM8 REF REF VDD VDD sg13_lv_pmos w=3.8u l=0.75u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u $ matches XM7, balances the pair drains

CW1 CMG VSS 10f $ estimated wire load
.ends welsh_cmfb
