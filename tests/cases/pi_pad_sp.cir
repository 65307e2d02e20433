Pi pads between 50 ohm ports, sp case
* ------------------------------------------------------------------------------
* pi_pad_sp.cir    S-parameters of known resistive pads
* ------------------------------------------------------------------------------

* Matched 6 dB pi pad, S21 = 0.5
vport1   p1  0   dc 0 ac 1 portnum 1 z0 50
vport2   p2  0   dc 0 ac 1 portnum 2 z0 50
rshunt1  p1  0   150
rseries  p1  p2  37.5
rshunt2  p2  0   150

.control
set num_threads=1

sp lin 3 2.402g 2.48g
write pi_pad_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
write pi_pad_two.raw s_1_1 s_2_1 s_1_2 s_2_2
write pi_pad_partial.raw s_1_1 s_2_1 s_1_2

* Shunt 50 at port 2 gives S11 = -1/16, S22 = -1/4, S21 = 3/8
alter rshunt2 = 50
sp lin 3 2.402g 2.48g
write pi_pad_unequal.raw s_1_1 s_2_1 s_1_2 s_2_2
set appendwrite
write pi_pad_two.raw s_1_1 s_2_1 s_1_2 s_2_2
unset appendwrite

op
write pi_pad_op.raw
.endc

.end
