# Damping rsil at the five corners

The resistance of the damping rsil in the VDD feed (w = 90 um, l = 32 um, XRdec in
cells/lna.sp) and of the earlier one in series with the decoupling (w = 14 um, l = 4 um),
each from a DC operating point of the kit's rsil model at the corner's resistor corner and
temperature. Each corner ran as `PDK=ihp-sg13g2 ngspice -b r_CORNER.sp` with the kit's
.spiceinit beside the deck. The deck at tt is below; the other corners change only the
library section (res_wcs at ss, res_bcs at ff) and the temperature.

```
* damping rsil at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
Vfeed a 0 1
Xrdec a 0 0 rsil w=90u l=32u
Vold b 0 1
Xold b 0 0 rsil w=14u l=4u
.control
op
let r_feed = -1/i(vfeed)
let r_old = -1/i(vold)
print r_feed r_old
.endc
.end
```

| Corner | Library, temperature | 90 x 32 um (feed) | 14 x 4 um (earlier) |
|---|---|---|---|
| tt | res_typ, 27 C | 2.588 ohm | 2.640 ohm |
| ss_hot | res_wcs, 85 C | 3.468 ohm | 3.448 ohm |
| ss_cold | res_wcs, -40 C | 2.331 ohm | 2.317 ohm |
| ff_hot | res_bcs, 85 C | 2.645 ohm | 2.787 ohm |
| ff_cold | res_bcs, -40 C | 1.778 ohm | 1.873 ohm |
