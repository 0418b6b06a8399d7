Falling overshoot at the top of the supply
==========================================

Symptom
-------
At ff, 125 C and 1.89 V, a supply that the corner set of commit 3bbfb18 held only at 1.71 V when
hot, the falling step overshot by 5.60% on the extracted core, and by up to 7.35% over ten
mismatch samples (three of ten above 5%).

Cause
-----
The falling boost was released late. The tail still carried 219 uA, 4.6 times its rest, when the
output passed its target, so the first stage kept slewing past it. At ff_hot the replica pair had
only 0.09 V of margin above its nmos loads (the design review's note on the failure at fs_hot).

Fix
---
The sizes that gave both pairs their headroom at fs_hot (the failure note on the boost collapse at
fs_hot) keep the replica saturated at ff_hot too, and with them the step at ff_hot and 1.89 V gave
a falling overshoot of 0.94% on the schematic and 1.52% on the extracted core with the MIM
overlap taken off (``signoff sim signoff/baoslew.toml step --corner ff_hot``, commit 4bce257 and
its redrawn core). Ten mismatch samples there on the schematic gave 0.47% to 1.92%.

``make sweep-boost-release`` shows the release on the extracted core: the tail is at 2.6 times its
rest as x reaches its settled value and under 1.2 times 7 ns later. The plan asks for the boost to
be released by then, so that part is met only as far as these figures go, and the overshoot
that the remaining boost leaves is the one given above.
