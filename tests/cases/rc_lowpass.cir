RC low-pass, 1 kohm and 1 nF, raw file cases
* ------------------------------------------------------------------------------
* rc_lowpass.cir    raw files of a known RC, binary and ASCII
* ------------------------------------------------------------------------------

vin  in  0  dc 0 ac 1
r1   in  out  1k
c1   out 0    1n  ic=1

.control
set num_threads=1

* Discharge from 1 V, tau 1 us
tran 10n 5u 0 10n uic
linearize v(out)
set filetype=binary
write rc_tran.raw
write rc_both.raw
set filetype=ascii
write rc_tran_ascii.raw
write rc_both_ascii.raw

* Low-pass response, pole at 159.15 kHz
ac dec 10 1k 100meg
write rc_ac_ascii.raw
set filetype=binary
write rc_ac.raw

* Second plot into the same files
set appendwrite
write rc_both.raw
set filetype=ascii
write rc_both_ascii.raw
.endc

.end
