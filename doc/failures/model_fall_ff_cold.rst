The model's falling step at ff_cold
===================================

Symptom
-------
At ff_cold the model bench printed settle_error_pct = 26.3 (``signoff sim signoff/baoslew.toml
model --corner ff_cold --samples 0``, commit f028f85, ota_core extracted). The model's falling
1.0 V step settled in 88.4 ns against the transistors' 69.9 ns. The rising step agreed within 4%,
and the other four corners agreed within 11.3%. The specification asks for 15% at typical, where
the model is within 4.9%, and the row model_settle is held there only.

Cause
-----
The model takes its falling knee from the slew run, where the bottom plate of Cs steps by 1 V and
the amplifier's own output falls by 1 V. At ff_cold that step overshoots its final value by
18.8 mV, and the model settles with one pole from there. In a sampled frame the amplifier's
output falls only from its reset level of 0.6 V to 0.4 V while the array's charge is taken up,
and the step bench's falling step overshoots by about 3 mV before it settles, so one pole from
18.8 mV is too slow.

Fix
---
None. The model has no overshoot term, and a knee taken from the transistors' own step would
make the comparison circular. The miss is recorded in the model note, with the other corners'
figures.
