Matched 6 dB pi attenuator between 50 ohm ports, noise case
* ------------------------------------------------------------------------------
* attenuator_6db.cir    known noise figure of a resistive pad
* ------------------------------------------------------------------------------

* Pi pad for K = 2 at 50 ohm: shunt 50 (K+1)/(K-1), series 50 (K^2-1)/(2K)
vin      src 0    dc 0 ac 1
rsource  src in   50
rshunt1  in  0    150
rseries  in  out  37.5
rshunt2  out 0    150
rload    out 0    50

* KLU breaks .noise
.options sparse
.temp 27

.control
set num_threads=1
noise v(out) vin lin 3 2.402g 2.48g 1
write attenuator_6db.raw noise1.all noise2.all
.endc

.end
