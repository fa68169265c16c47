.subckt welsh_cmfb OUTP OUTN VCM CMG VBN VBP VDD VSS

* AVERAGING
* SEN is the plain average of the outputs, so the pair sees no differential
* swing and its gain holds at full scale. The capacitors keep the average
* flat above the pole of the resistors and the gate.
XR1 OUTP SEN VSS rppd w=0.5u l=384u b=0 $ 200k, same output loading as the old half-swing divider
XR2 OUTN SEN VSS rppd w=0.5u l=384u b=0 $ matches XR1
XC1 OUTP SEN cap_cmim w=10.5u l=10.5u $ 165 fF, several times the gate, takes the averaging pole out of the loop
XC2 OUTN SEN cap_cmim w=10.5u l=10.5u $ matches XC1

* SENSING PAIR
* Each side has its own tail and the sources are joined through XR3, so the
* balance current is exactly three bias units per side at every corner.
* In sample the op-amp input follows the output common mode, and at the ss
* corners the starved tail of the input pair then adds positive feedback.
* The pair transconductance is kept well above that conductance.
XM1 CMG SEN SRCS VSS sg13_lv_nmos w=30u l=0.5u ng=6 as=5.6p ad=5.1p ps=35.84u pd=32.04u $ low threshold and low Vgs, the tail keeps its headroom at ss_cold
XM2 REF VCM SRCR VSS sg13_lv_nmos w=30u l=0.5u ng=6 as=5.6p ad=5.1p ps=35.84u pd=32.04u $ matches XM1
XR3 SRCS SRCR VSS rppd w=1u l=4u b=0 $ 1k, sets the loop gain, 55 degrees of margin at ff_cold
XM3 SRCS VBN VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=19.56u pd=19.56u $ three bias units
XM4 SRCR VBN VSS VSS sg13_lv_nmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=19.56u pd=19.56u $ matches XM3

* LOAD DIODES
* At balance XM7 carries three bias units and the loads copy it by their
* width ratio. The ratio equals the tail share plus the start-up sink in the
* op-amp, in bias units, so keep it with those sizes.
XM7 CMG CMG VDD VDD sg13_lv_pmos w=12.3u l=0.75u ng=2 as=2.58p ad=2.09p ps=17.14u pd=12.98u $ 1:3.9, 12 units of load at the lower drain voltage of the loads
XM8 REF REF VDD VDD sg13_lv_pmos w=12.3u l=0.75u ng=2 as=2.58p ad=2.09p ps=17.14u pd=12.98u $ matches XM7, balances the pair drains
.ends welsh_cmfb
