* off-core L-match: series inductor with Q = 10 at 868 MHz, shunt capacitor at rf_in
.subckt match port rf_in lmatch=90n cmatch=0.35p
Lm port nl {lmatch}
Rm nl rf_in {2*3.14159265*868e6*lmatch/10}
Cm rf_in 0 {cmatch}
.ends match
