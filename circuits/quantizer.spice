* Flash quantizer as drawn: the ladder and seven comparators

.subckt quantizer yp yn vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm ckc
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vbn vdd vss

XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm vss ladder

* comparator k compares yp with tap k and yn with tap 8-k
XCMP1 yp yn t1 t7 ckc c1 cb1 vbn vdd vss comparator
XCMP2 yp yn t2 t6 ckc c2 cb2 vbn vdd vss comparator
XCMP3 yp yn t3 t5 ckc c3 cb3 vbn vdd vss comparator
XCMP4 yp yn t4 t4 ckc c4 cb4 vbn vdd vss comparator
XCMP5 yp yn t5 t3 ckc c5 cb5 vbn vdd vss comparator
XCMP6 yp yn t6 t2 ckc c6 cb6 vbn vdd vss comparator
XCMP7 yp yn t7 t1 ckc c7 cb7 vbn vdd vss comparator

.ends quantizer
