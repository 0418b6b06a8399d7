Settling window ended inside the ADC switch's edge
==================================================

Symptom
-------
Both settling figures read the whole stretched amplify phase, 1500 ns, although the array had
settled to within a few microvolts after about 150 ns.

Cause
-----
The script closed the window at the 50% crossing of track. track follows the clock by about
0.6 ns, and while it falls the gate of the still-closed ADC switch pulls the output and the
array by more than 1 mV before the 50% point. The node was therefore outside the 0.5 mV band at
the very end of every window.

Fix
---
The window, and the sample that ends it, close at the clock's fall or at track's, whichever
comes first. The kick of the ADC switch as it opens belongs to the ADC. A script test places
track 0.6 ns after the clock with a 3 mV kick on the array and expects the true settling time.
