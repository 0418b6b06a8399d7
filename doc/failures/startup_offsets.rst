Start-up with en at any point of the frame
==========================================

Symptom
-------
With en raised at four offsets from the clock, the function bench prints no start-up figure at
any corner (``signoff sim signoff/baoslew.toml function --corner CORNER --samples 0`` for tt,
ss_hot, ss_cold, ff_cold and ff_hot, schematic). The first sample taken with valid high misses
its settled value by these amounts:

=====================================  ========  ========  ========  ========  ========
en ahead of the clock's rise at 2 us   tt        ss_hot    ss_cold   ff_cold   ff_hot
=====================================  ========  ========  ========  ========  ========
3 ns                                   -79.3 mV  -62.7 mV  -73.0 mV  -89.9 mV  -70.3 mV
300 ns                                 -4.08 mV  -4.93 mV  -4.05 mV  -2.26 mV  +1.34 mV
800 ns (200 ns after the rise)         -69.9 mV  -77.1 mV  -56.3 mV  -84.9 mV  -72.8 mV
550 ns (50 ns after the fall)          -0.57 mV  -0.80 mV  -0.67 mV  0.95 us   0.95 us
=====================================  ========  ========  ========  ========  ========

At ff_cold and ff_hot the last offset meets the 0.5 mV band and reads 0.95 us. At every corner
and offset, each sample from the second clock rise after en on lies within 44 uV of the settled
value.

Cause
-----
valid follows en until the control logic exists, so it is high at the very first sample after
en. That sample comes from an amplify phase that began before en, or from a sample phase that
was cut short, with the bias still rising. The earlier bench raised en 0.8 us ahead of the first
clock edge and never saw this, because its schedule gave one start-up value whatever the
circuit did.

On the final schematic the CI sign-off of commit 8b7c388 printed these misses of the first
sample with valid high, re-read from that run's waveforms by the function script after the fix
below:

=====================================  ========  ========  ========  ========  ========
en ahead of the clock's rise at 2 us   tt        ss_hot    ss_cold   ff_cold   ff_hot
=====================================  ========  ========  ========  ========  ========
3 ns                                   -110.6    -91.8     -115.5    -133.0    -85.5
300 ns                                 -10.8     +74.0     +56.7     -3.2      -9.1
800 ns (200 ns after the rise)         -212.5    -203.4    -206.3    -196.5    -202.5
550 ns (50 ns after the fall)          -8.1      -16.3     -7.8      -2.2      -5.8
=====================================  ========  ========  ========  ========  ========

(mV.) In that run the script itself first reported no figure for the 300 ns offset at four
corners ("0 frames at the start-up input"): it grouped the frames of the start-up input by the
vin read at each clock rise within 1 mV, and in the first frame after en the bottom plates still
pull the loaded vin node by more than that. The script now matches inputs within 10 mV (the
bench's inputs lie at least 80 mV apart), with a test of a 3 mV kick on that frame.

Fix
---
baoslew_ctrl now sits between en and the stage. en still turns the bias on at once, but the clock
generator is held in the sample phase and valid is held low until en's release has passed a
two-flop synchroniser and four more frames have been counted. The first amplify phase therefore
starts at least 6 us after en. ``make sweep-bias-startup`` (plain ngspice, ota_core extracted,
sample phase held) puts the slowest start-up at ss_hot, where x comes within 0.1 mV of its rest
1.33 us after en, the tail current within 1% after 0.44 us and the bottom plate of Cs within
0.1 mV after 0.53 us (at ss_cold). The count holds the sample phase 4.5 times that long.

The function bench now runs the sequencer as kit standard cells from the stock flow's synthesis,
with en at the four offsets and a 400 ns drop of en between two clock edges in the first run. Run
by ``signoff sim signoff/baoslew.toml function`` at each corner on commit 24eb2ed, every
start-up met the 0.5 mV band from its first
valid sample on, valid fell within 20 ns of en's drop and stayed low through it, and the
start-up figure read 7.2 us at all five corners (en 800 ns ahead of a clock rise is the slowest
case, 6.4 us the fastest).
