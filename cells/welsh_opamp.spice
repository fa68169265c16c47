.subckt welsh_opamp INP INN OUTP OUTN X1P X1N CMG VBN VBP VDD VSS

* INPUT PAIR AND TAIL
XM1 D1P INP TAIL VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ 430 uA; with XC1 sets the hold crossover, 33 MHz at ss_hot for 0.5 mV of settling; L=0.5u for the low threshold
XM2 D1N INN TAIL VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ matches XM1
XM3 X1P VCASN D1P VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ pair density, lifts the pair's low output resistance
XM4 X1N VCASN D1N VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ matches XM3
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=220u l=1u ng=44 as=43.3p ad=41.8p ps=247.32u pd=236.72u $ 44 bias units, 864 uA

* FIRST-STAGE LOADS
XM5 X1P CMG VDD VDD sg13_lv_pmos w=74.4u l=0.6u ng=12 as=16.0p ad=14.14p ps=91.96u pd=78.96u $ 15.5 times XM9 for 446 uA at balance; L=0.6u keeps the CMG pole, and the CM margin, where they were at 290 uA
XM6 X1N CMG VDD VDD sg13_lv_pmos w=74.4u l=0.6u ng=12 as=16.0p ad=14.14p ps=91.96u pd=78.96u $ matches XM5

* SECOND STAGE
XM7 OUTP X1P VDD VDD sg13_lv_pmos w=220u l=0.35u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u $ carries the sinks' 550 uA, L=0.35u trades gain against X1 load
XM8 OUTN X1N VDD VDD sg13_lv_pmos w=220u l=0.35u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u $ matches XM7
XM9 SNKP VBN VSS VSS sg13_lv_nmos w=140u l=1u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 bias units, 550 uA; the falling output slews on this current, 22 units overshot at ss_cold
XM10 SNKN VBN VSS VSS sg13_lv_nmos w=140u l=1u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ matches XM9
XM11 OUTP VCASS SNKP VSS sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ cascode for gain, output still reaches 0.35 V
XM12 OUTN VCASS SNKN VSS sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ matches XM11

* MILLER COMPENSATION
* The zero of XR1 with XC1 sits below the output pole, which damps the noise peak of the
* sample loop. Shorter resistors raise the sample noise, and 2.4u with the former 7 pF and
* 2 pF output capacitor left a slow doublet that broke hold settling at ss_hot.
XR1 X1P ZP VSS rppd w=2u l=3.4u b=0 $ about 2.6/gm of XM7, zero near 65 MHz
XR2 X1N ZN VSS rppd w=2u l=3.4u b=0 $ matches XR1
XC1 ZP OUTP cap_cmim w=75u l=75u $ 8.45 pF narrows the noise bandwidth, 75u is the largest side the model covers
XC2 ZN OUTN cap_cmim w=75u l=75u $ matches XC1

* OUTPUT CAPACITOR
* Everything else on the outputs sits behind a switch or XR1, so without XC3 the output noise
* in hold spreads out to several GHz.
* XC3 also sets the output pole. With 2 pF the hold loop sat at 92 degrees and settled slowly
* at ss_hot, while 5 pF overshoots on full-scale steps at ss_cold and costs 1.4 dB of SFDR.
* XC3 and XC4 are two halves in opposite directions, so each output carries one top and one
* bottom plate and the same plate parasitic.
XC3 OUTP OUTN cap_cmim w=36.45u l=36.45u $ 2.0 pF, half of the 4.0 pF across the outputs
XC4 OUTN OUTP cap_cmim w=36.45u l=36.45u $ the other half, plates swapped

* CASCODE BIASES
* The input cascode gate rides on the tail node, so the pair keeps its drain
* headroom when the input common mode or the threshold moves.
XM13 VCASN VBP VDD VDD sg13_lv_pmos w=18u l=4u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ 36 trim units, 10 uA
XR3 VCASN NCAS VSS rppd w=0.5u l=48u b=0 $ 0.25 V, leaves the pair 0.2 V of drain
XM14 NCAS NCAS TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair density, copies the pair's Vgs
XM15 VCASS VBP VDD VDD sg13_lv_pmos w=18u l=4u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ 36 trim units, 10 uA
XR4 VCASS NSNK VSS rppd w=0.5u l=38u b=0 $ 0.2 V, leaves the sinks 0.18 V of drain
XM16 NSNK NSNK VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a bias unit, 10 uA

* START-UP
* XM26 and XM27 sink one bias unit from X1P and X1N at all times, which the
* loads must supply. With the outputs below VCM the CMFB steers its diode
* current off, so the sinks win, pull X1 down and turn the second stage on.
* This holds whatever the input common mode, so the DC state is unique and a
* starved input pair cannot hold the outputs low.
* DET and START only speed up power-up. DET rises while both outputs sit
* below about 0.35 V, two inverters square up the decision and START pulls
* X1P and X1N down hard.
XM17 DET OUTP VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L, beats XM19 above about 0.35 V, below any output in use
XM18 DET OUTN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XM17
XM19 DET VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one trim unit, 0.28 uA
XM22 DETB DET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, no static current in operation
XM23 DETB DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM24 START DETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM25 START DETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM20 X1P START VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks well above the largest load current
XM21 X1N START VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM20
XM26 X1P VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one bias unit, twice the largest trim current
XM27 X1N VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches XM26
.ends welsh_opamp
