Metal1 spacing in the first drawing
===================================

Symptom
-------
The first run of ``layout/ota_core.tcl`` had 72 metal1 spacing errors and 9 metal3 area errors
in Magic's full rules. After those were mended, the sign-off DRC (``signoff run
signoff/ota_core.toml --only drawn``) still found two metal1 spacing errors in the KLayout deck and
ten in Magic, at both dummies of the mirror row.

Cause
-----
- The met1 jumper that ties the top and bottom gate strips of the short-channel devices was
  placed 0.325 um right of the last source-drain column. The via pad on that column is 0.26 um
  wide, so only 0.125 um of metal1 was left between them.
- The capacitors' top-plate lines climbed to met4 through a via that had only a met3 pad under
  it, below the minimum met3 area.
- The tie from a dummy's gate strip down to its first source column left a notch 0.05 um wide
  between the tie and the generator's own gate pad. Magic's check on the cell with its generated
  devices as subcells did not report it; the check of the written GDS, flat, did.

Fix
---
The jumper moved to 0.345 um, the top-plate lines stay on met4 from the capacitor to the trunk,
and the dummy's tie is filled out to its first gate pad. DRC in both decks, LVS and the
extraction pass. The jumper's spacing is the planted layout fault of signoff/ota_core.toml
(``tests/faults/layout_jumper_spacing.patch``).
