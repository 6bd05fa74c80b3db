* Comparator

.subckt comparator INP INN CKC DEC READY VBP VDD VSS
xpreamp INP INN PRE_P PRE_N VBP VDD VSS preamp
xlatch PRE_P PRE_N CKC DEC READY VDD VSS double_tail_latch

* estimated wire loads, preamp outputs to latch inputs, about 25 um each
cwire_p PRE_P VSS 3f
cwire_n PRE_N VSS 3f
.ends comparator
