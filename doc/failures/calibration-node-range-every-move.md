# LSB-side nodes leave the reference band with every residue move

## What failed
The cdac_lsb_range bench first moved only groups 4, 3, 2 and 0, in polarity A, and read 0.2118 V to 0.9886 V.
It now presets polarity A or B, returns every unit to Vcm and applies every residue move of the calibration one
way, up and then down: the single-sided moves of groups 6, 5 and 1 with nhold high, as the controller drives them,
and the differential moves of groups 4, 3, 2 and 0. Both rows are then missed at every corner.

| Corner | cdac_lsb_low (at least 0.2 V) | cdac_lsb_high (at most 1.0 V) |
|---|---|---|
| typical | 0.1953 V | 1.0048 V |
| slow_cold | 0.1954 V | 1.0047 V |
| fast_hot | 0.1952 V | 1.0049 V |

The highest level is lsbp in polarity A at trim code 0 with every move up, and the lowest is lsbp in polarity B at
trim code 0 with every move down. At code 15 the same cases read 1.0031 V and 0.1971 V. The figures come from
`signoff sim signoff/adc.toml cdac_lsb_range --corner CORNER` on the extracted array, run on 2026-12-25. At the
crossing corners (`signoff sim crossings/adc.toml cdac_lsb_range --corner CORNER`, the same day) the rows read
0.1952 to 0.1958 V and 1.0039 to 1.0049 V, missed at all five.

## Cause
Group 1 moves on the p side only during the calibration, so its whole 0.4 V step lands on lsbp without the
differential return that the n side gives the other LSB-side groups. With the MSB-side moves of groups 6 and 5
coupled through the bridge, the single-sided moves raise the highest level at code 15 by about 15 mV over the
0.9886 V that the four differential moves gave. Polarity B starts lsbp near Vrefn, so its downward moves set the low end,
which polarity A alone never reached.

Every decision goes one way only when the residue, comparator offset included, lies beyond the search range of
about 63 LSB. The bench starts from a zero residue, so its top plates end about 63 LSB from Vcm, while a
calibration that makes the same decisions through a real residue ends near Vcm. By the bridge's share of that
top-plate difference, an estimate of a few millivolts that no run has checked, the bench is harder than such a
calibration. The rows judge the case as the bench states it.

## Fix
None yet. The rows stand as missed. A fix belongs to the array or the controller, for example a smaller
single-sided LSB-side move, or a preset level of the LSB-side nodes nearer Vcm at the low trim codes.
