* Differential loop of known gain for the loop decks' probe, T = gm1 gm2 beta Z1 (Zo || Zl) per side
* Driver (ro, co) and load (rl, cl) impedances are of the same order, so the voltage ratio alone
* reads the margin about 11 degrees high.
.param gm1=200u gm2=6m beta=0.5 r1=1meg c1=1.6p ro=1k co=2p rl=3k cl=0.5p

.subckt known_amp INP INN OUTP OUTN VCM
* FIRST STAGE
g1p ap VCM INP INN {gm1/2}
g1n an VCM INN INP {gm1/2}
r1p ap VCM {r1}
r1n an VCM {r1}
c1p ap VCM {c1}
c1n an VCM {c1}

* SECOND STAGE
g2p VCM OUTP ap an {gm2/2}
g2n VCM OUTN an ap {gm2/2}
rop OUTP VCM {ro}
ron OUTN VCM {ro}
cop OUTP VCM {co}
con OUTN VCM {co}

* START-UP FLAG
* Held at 0 V, as the decks' operating-point check expects of a started amplifier.
rstart start 0 1meg
.ends

.subckt known_loop LOADP LOADN OAP OAN VCM
xamp sump sumn OAP OAN VCM known_amp

* LOAD
* One side is a part in 1e4 off the other, as a drawn circuit is, so a common-mode current at
* the break leaves a small differential one.
rlp LOADP VCM {rl}
rln LOADN VCM {rl*1.0001}
clp LOADP VCM {cl}
cln LOADN VCM {cl}

* FEEDBACK
esp sump VCM LOADP VCM {beta}
esn sumn VCM LOADN VCM {beta}
.ends

* SUPPLIES
vcm vcm 0 0.6

* CAPACITOR UNIT
* Read by the amplify-phase deck beside its feedback factor.
vunit unit 0 dc 0 ac 1
cunit unit 0 0.5p
