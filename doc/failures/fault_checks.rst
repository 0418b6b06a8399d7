Planted faults after the redraw
===============================

Symptom
-------
The first CI run after the first stage was redrawn for fs_hot (a clean clone of commit 2e0fee4)
failed its faults check on two of the three stage faults. The patch of abias_mtz_width no longer
applied to layout/ota_core.tcl, and s6_phase ended with an error instead of a miss: with the
fault, the model bench printed no model_step_rise, so no item went from pass to fail.

Cause
-----
The patch of abias_mtz_width carried the lines of the Magic script and of the sheet generator
around Mtz as they were before the redraw. The model fit stopped when the slew run's rising step
settled more slowly than one pole of the fitted time constant could, which is exactly what the
s6_phase fault does (1129 ns against 82.3 ns), so the fault's figure was never printed.

Fix
---
The patch is typed out again from the current files, and the fit now keeps the model's slowest
move when a step is out of its reach, with a note on stderr, so that the model's own rising step
(629.7 ns with the fault) and its error against the transistors fail their rows. The CI run of
commit e7ad059 caught all three stage faults and the layout fault.
