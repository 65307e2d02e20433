*-------------------------------------------------------------------------------
* supply_pins.sp  Supply, reference and enable of the command benches
*-------------------------------------------------------------------------------
* The including deck sets vdd and enable (1 or 0) as parameters.
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
