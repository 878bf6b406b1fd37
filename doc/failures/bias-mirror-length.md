# Mode legs off ratio at L = 2 um

With a 2 um iref diode and legs, the x4 fast leg mirrored 8% more than four times iref.

## Cause

The legs work into vbp at about 2.3 V while the diode sits at 0.8 V. Channel-length modulation over that drain difference raises the leg current.

## Fix

The diode and the legs use L = 4 um, and the error fell to 3%. The tail unit measures 2.04 to 2.08 uA fast and 33.8 to 34.1 nA micropower over the corners, a ratio of 60.4 to 60.9 (see the bias note).
