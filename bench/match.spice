* off-core L-match: series inductor with Q = 10 at 868 MHz, shunt capacitor at rf_in
* Tuned on the extracted rfcore at tt, whose Cdc bottom plate and wiring add about 55 fF at the gate and rf_in
.subckt match port rf_in lmatch=91n cmatch=0.30p
Lm port nl {lmatch}
Rm nl rf_in {2*3.14159265*868e6*lmatch/10}
Cm rf_in 0 {cmatch}
.ends match
