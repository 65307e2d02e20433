Diode pair on 5 V through 1 kohm, operating point case
* ------------------------------------------------------------------------------
* diode_op.cir    operating point log of a diode pair
* ------------------------------------------------------------------------------

vsupply  supply  0       dc 5
rfeed    supply  anode   1k
d1       anode   middle  dpair
d2       middle  0       dpair

.model dpair d is=1e-14

.control
set num_threads=1
op
.endc

.end
