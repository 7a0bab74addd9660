# First checks of the drawn error amplifier

## What failed

The first drawn version of the erramp (before commit b872d7b) failed both drawn checks of `signoff run signoff/erramp.toml --only drc,lvs,pex`. LVS refused the schematic because it still held the ideal wire loads xcw_inr, xcw_inf and xcw_eao. The kit's DRC deck reported five rules.

| Rule | Count | Place |
|---|---|---|
| NW.e1, NWell enclosure of an N+ well tie in ThickGateOx, 0.62 um | 10 | ends of every ntap strip |
| pSD.b, pSD space or notch, 0.31 um | 37 | between the PMOS units of a row |
| M2.d, Metal2 area, 0.144 um2 | 20 | lone via landings of the tie strips |
| M4.d, Metal4 area, 0.144 um2 | 25 | tracks of nets with a single stub |
| LU.a, P+ in NWell within 20 um of an N+ well tie | 17 | bottoms of the 25 and 30 um PMOS fingers |

## Cause

The tie strips started 0.3 um inside their well, each PMOS PCell brought its own pSD with gaps between units, via landings were 0.3 um squares, and a single-stub track was only 0.4 um long. The rows had one tie strip above the devices, so the far end of a 30 um finger lay 31 um from it.

## Fix

The wire loads were removed from spice/erramp.spice, since the extraction now carries them. Tie strips start 0.7 um inside the well, one pSD rectangle covers every PMOS unit of a well, landings are 0.3 by 0.5 um and tracks reach 0.3 um past their last via. Every row has a second tie strip below its devices, joined to the upper one by Metal2 at both ends. The next run gave DRC clean, LVS matched and the extraction written.

## Still open

The kit's density rules and antenna rules were not run, because signoff runs density only on finished tiles and runs no antenna rules.
