# baoslew

baoslew is a switched-capacitor gain-of-two stage for the sky130 process. It buffers cell-voltage
and current-sense samples into the 12-bit SAR ADC of a power-management chip at 1 MS/s. Its
two-stage Miller OTA is class A at rest, and an adaptive-bias cell raises the first-stage tail and
the second-stage source while the input pair is unbalanced, so a 1.0 V output step slews several
times faster than the quiescent current alone allows and settles to 0.5 mV inside the 400 ns
amplify phase.

The stage samples vin on Cs and Cf (1 pF MIM capacitors each) with bottom-plate switching while
S5 holds the amplifier in unity gain, then connects Cs to vref and flips Cf around the amplifier,
so that the output settles to 2 vin - vref with the amplifier's offset cancelled. During the sample
phase only, 8 pF across Cc and 8 pF on the output are switched in, which slows the unity-gain
reset loop and lowers the noise that S5 leaves on x; they are released after S5 has opened.

```
          clk   en                        vdd  vdd_tail  vss  ibias
           |     |                         |      |       |     |
      +----v-----v----+ phi1 phi1e    +----v------+-------v-----v----+
      |    clkgen     |-------------->|        bias (cascoded)       |
      | non-overlap,  | phi2 track    +---------------+--------------+
      | switch drivers|                               | vbp vbn
      +-------+-------+                               v
              | gates of S1 to S5       +---------------------------+
 vin --[S1]--+-- Cs --+                 | ota_core: ota + abias     |
 vref --[S3]-+        +---- x --------->| inn                   out |--+--> out --[ADC switch]-- 2 pF
 vin --[S2]--+-- Cf --+                 | inp = vcm                 |  |
 out --[S4]--+        +---[S5, phi1e]---------------------------------+--+
```

## Results

Every figure below is on schematic transistors with the kit's junction areas and estimated wire
loads, from the sign-off run `signoff run signoff/baoslew.toml` that `.ci/run` made in a clean
clone of commit c4012e5, whose circuits and benches are those described here. The table was
typed out from that run's spec/values.csv by `doc/results_table.py`, which takes the run's
folder (`python3 doc/results_table.py build/signoff/baoslew --name "CI sign-off, COMMIT"`) and
adds each row's status when the folder holds the run's report.json. The whole of `.ci/run`
took 229 s of wall time on 8 cores.

| Figure | Limit | Typical (tt) | Worst corner | Unit | Netlist | Run |
|---|---|---|---|---|---|---|
| settling, rising 1.0 V step, 0.5 mV | at most 400 | 151.9 | 194.9 (ss_hot) | ns | schematic | CI sign-off, c4012e5 |
| settling, falling 1.0 V step, 0.5 mV | at most 400 | 106.1 | 120.3 (ss_hot) | ns | schematic | CI sign-off, c4012e5 |
| settling, rising step, 0.25 mV (stretch) | at most 400 | 159.8 | 209.1 (ss_hot) | ns | schematic | CI sign-off, c4012e5 |
| settling, falling step, 0.25 mV (stretch) | at most 400 | 126.3 | 235.8 (ss_hot) | ns | schematic | CI sign-off, c4012e5 |
| slew rate, rising | at least 40 | 215.9 | 114.8 (ss_cold) | V/us | schematic | CI sign-off, c4012e5 |
| slew rate, falling | at least 40 | 304.8 | 242.4 (ss_hot) | V/us | schematic | CI sign-off, c4012e5 |
| overshoot, rising step | at most 5 | 0.0187 | 0.0187 (tt) | % | schematic | CI sign-off, c4012e5 |
| overshoot, falling step | at most 5 | 1.756 | 2.389 (ff_cold) | % | schematic | CI sign-off, c4012e5 |
| peak over quiescent tail, rising step | at least 4 | 7.285 | 5.354 (ss_cold) |  | schematic | CI sign-off, c4012e5 |
| peak over quiescent tail, falling step | at least 4 | 5.898 | 4.912 (ss_cold) |  | schematic | CI sign-off, c4012e5 |
| quiescent supply current | at most 280 | 222.6 | 222.6 (tt) | uA | schematic | CI sign-off, c4012e5 |
| phase margin, amplify phase | at least 55 | 93.71 | 92.47 (ff_cold) | deg | schematic | CI sign-off, c4012e5 |
| phase margin, reset phase | at least 55 | 100.5 | 100.2 (ff_cold) | deg | schematic | CI sign-off, c4012e5 |
| THD, 1.2 Vpp output, 64 samples | at most -66 | -74.92 | -67.64 (ss_cold) | dB | schematic | CI sign-off, c4012e5 |
| output noise at ss_hot (estimate) | at most 250 | not run at tt | 329.8 (ss_hot) | uV | schematic | CI sign-off, c4012e5 |
| gain from sampled outputs | 1.98 to 2.02 | 1.998 | 1.998 (ss_hot) |  | schematic | CI sign-off, c4012e5 |
| start-up, en to first good sample | at most 10 | 1.2 | 1.2 (tt) | us | schematic | CI sign-off, c4012e5 |
| settle_rise_mismatch, ten samples at tt | as above | 132.8 to 179.5 | | | schematic | CI sign-off, c4012e5 |
| settle_fall_mismatch, ten samples at tt | as above | 80.62 to 100.3 | | | schematic | CI sign-off, c4012e5 |
| tail_boost_rise_mismatch, ten samples at tt | as above | 6.461 to 8.064 | | | schematic | CI sign-off, c4012e5 |
| tail_boost_fall_mismatch, ten samples at tt | as above | 4.288 to 6.88 | | | schematic | CI sign-off, c4012e5 |
| iq_mismatch, ten samples at tt | as above | 210.7 to 237.4 | | | schematic | CI sign-off, c4012e5 |

The noise row is missed: its estimate at ss_hot is 330 uV against 250 uV after three recorded
attempts, and it stays on the pending list. Every other row that runs on transistors is met on
the schematic. The rows of the model, the control logic and its flow are not built yet.

![Rising and falling 1.0 V steps at tt, with the tail current](doc/plots/step_tt.png)

The plot is drawn by `doc/plots/plot_step.py` (`make plots`) from the step run at tt of the same
sign-off run.

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which
CI prints. The drawn and extracted amplifier core, the real-number model, the control logic with
its flow, the planted faults and the datasheet follow.

## Ports

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | everything but the first-stage tail |
| vdd_tail | supply | equal to vdd | first-stage tail devices only, joined to vdd at the chip |
| vss | ground | 0 V | |
| ibias | input | 10 uA into the pin | bias reference |
| en | input | CMOS 1.8 V | enable, active high, asynchronous |
| clk | input | 1 MHz | frame clock, high for the 400 ns amplify phase |
| vin | input | 0.6 to 1.2 V | signal |
| vref | input | 0.9 V | output midscale |
| vcm | input | 0.6 V | amplifier input common mode |
| out | output | 0.3 to 1.5 V | valid while track is high, near vcm in the sample phase |
| track | output | CMOS 1.8 V | sampling clock for the ADC's input switch |
| valid | output | CMOS 1.8 V | high once the samples are good |

en must be held low while vdd ramps and until vdd is within its range, and must not be tied
high. The control logic that will drive valid is reset only by en low, so a stage powered up with
en high could assert valid before its bias has settled. Until that logic exists valid follows en.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| ota_core | xschem/ota_core.sch, with ota.sch and abias.sch typed out by xschem/ota_sheets.py | two-stage Miller OTA and the replica-sensing adaptive-bias cell |
| bias | xschem/bias.sch | cascoded bias distribution from 10 uA, off and shunting ibias when en is low |
| tgate | xschem/tgate.sch | low-threshold transmission-gate unit, repeated in parallel per switch |
| nswitch | xschem/nswitch.sch | low-threshold NMOS switch unit for nodes that stay near vcm while switched (the reset-only capacitors) |
| clkgen | xschem/clkgen.sch | non-overlapping phases and switch drivers |
| baoslew | spice/baoslew.spice | the stage, composed by hand from the cells above |

The notes under doc/ give each block's design, the design review table and the design failures
met so far with their causes and fixes.

## Running it

The project needs ngspice, xschem, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and the `signoff` command, which is the project's sign-off tool. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

On a fresh machine, these two commands do all the set-up themselves:

- `make step` runs the main job, the 1.0 V output step at typical, and prints its figures.
- `make test` builds the netlists from the schematics and passes the measurement scripts' tests.

Both use the python3 on PATH when it has numpy, scipy and pytest. Otherwise they make a virtual
environment in build/venv and put it first on PATH, because a clean machine's system python3 has
no pytest and refuses pip. signoff runs the measurement scripts as `python3 benches/X.py`, so
they need the same python3 first on PATH when signoff is run by hand.

CI is `.ci/run`, which must pass in a clone with nothing beside it, an empty HOME and a plain
PATH. It takes the kit from /opt/pdk when PDK_ROOT is unset, as signoff does, installs make and
python3-venv with apt, makes build/venv with numpy, scipy and pytest and puts it first on PATH,
runs `make test`, then `signoff run` on every configuration in signoff/, and prints
signoff/pending.

`make sweep-pair` and `make sweep-switches` repeat the block sweeps behind the sizing notes. Three
longer runs sit outside CI and their results are recorded in the notes: `make sweep-clkgen` (the
phase timing at five corners, each nominal and with five mismatch seeds), `make sweep-crossings`
(the step, slew, loop and core benches with the passives against the transistors: ss with low
resistors and capacitors, ff with high ones) and `make sweep-thd-frequency` (THD against input
frequency up to 31/64 MHz at every corner). `benches/sweeps/sweep.py` runs them in plain ngspice,
four runs at a time, one folder a run under build/sweeps/.
