* fujord-antsw off-core matching inductor at ANT

* The inductor resonates the capacitance that the switch puts at ANT in TX
* mode at 900 MHz (benches/match.sp, extracted stacks at tt). Every bench and
* the model take this one value.
.param lmatch=15n
.param qmatch=30

.subckt match_inductor ant vss
l1 ant loss {lmatch}
r1 loss vss {2*3.14159265*0.9e9*lmatch/qmatch}
.ends match_inductor
