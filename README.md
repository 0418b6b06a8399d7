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
clone of commit 8b7c388 (empty HOME, plain PATH), whose circuits and benches are those described
here. The table was typed out from that run's report by `doc/results_table.py`. The whole of
`.ci/run` took 386 s of wall time on 8 cores. A second run in a clean clone of c630d19, after the
start-up script's input matching was mended, gave the same table and took 355 s.

| Figure | Limit | Typical (tt) | Worst | Unit | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| settling, rising 1.0 V step, 0.5 mV | at most 400 | 184.6 | 252.9 (ss_hot) | ns | schematic | CI sign-off, 8b7c388 | met |
| settling, falling 1.0 V step, 0.5 mV | at most 400 | 67.84 | 154.4 (ff_hot) | ns | schematic | CI sign-off, 8b7c388 | met |
| settling, rising step, 0.25 mV (stretch) | at most 400 | 197.3 | 269.4 (ss_hot) | ns | schematic | CI sign-off, 8b7c388 | not judged |
| settling, falling step, 0.25 mV (stretch) | at most 400 | 89.64 | 173.8 (ff_hot) | ns | schematic | CI sign-off, 8b7c388 | not judged |
| slew rate, rising | at least 40 | 125.3 | 84.53 (ss_cold) | V/us | schematic | CI sign-off, 8b7c388 | met |
| slew rate, falling | at least 40 | 267.2 | 215.3 (ff_hot) | V/us | schematic | CI sign-off, 8b7c388 | met |
| overshoot, rising step | at most 5 | 0.006369 | 0.008178 (ff_cold) | % | schematic | CI sign-off, 8b7c388 | met |
| overshoot, falling step | at most 5 | 0.2197 | 4.741 (ff_hot) | % | schematic | CI sign-off, 8b7c388 | met |
| peak over quiescent tail, rising step | at least 4 | 6.323 | 5.572 (ff_hot) |  | schematic | CI sign-off, 8b7c388 | met |
| peak over quiescent tail, falling step | at least 4 | 6.693 | 6.403 (ss_cold) |  | schematic | CI sign-off, 8b7c388 | met |
| quiescent supply current | at most 280 | 248.8 | 248.8 (tt) | uA | schematic | CI sign-off, 8b7c388 | met |
| phase margin, amplify phase | at least 55 | 86.12 | 84.05 (ff_hot) | deg | schematic | CI sign-off, 8b7c388 | met |
| phase margin, reset phase | at least 55 | 87.56 | 86.61 (ff_cold) | deg | schematic | CI sign-off, 8b7c388 | met |
| THD, 1.2 Vpp output, 64 samples | at most -66 | -79.63 | -72.7 (ss_cold) | dB | schematic | CI sign-off, 8b7c388 | met |
| output noise at ss_hot (estimate) | at most 250 | not run at tt | 208.8 (ss_hot) | uV | schematic | CI sign-off, 8b7c388 | met |
| gain from sampled outputs | 1.98 to 2.02 | 1.999 | 1.997 (ff_hot) |  | schematic | CI sign-off, 8b7c388 | met |
| start-up, en to first good sample | at most 10 | no value | no value | us | | CI sign-off, 8b7c388 | missed, pending |
| settling, rising step, mismatch | at most 400 | 178 to 201.9 | 271.3 (ss_hot sample 5) | ns | schematic | CI sign-off, 8b7c388 | met |
| settling, falling step, mismatch | at most 400 | 49.96 to 124.3 | 160 (ss_hot sample 4) | ns | schematic | CI sign-off, 8b7c388 | met |
| peak over quiescent tail, rising step, mismatch | at least 4 | 6.11 to 6.803 | 5.606 (ss_cold sample 9) |  | schematic | CI sign-off, 8b7c388 | met |
| peak over quiescent tail, falling step, mismatch | at least 4 | 5.247 to 7.376 | 5.033 (ss_cold sample 4) |  | schematic | CI sign-off, 8b7c388 | met |
| quiescent supply current, mismatch | at most 280 | 232.9 to 258.7 | 258.7 (tt sample 1) | uA | schematic | CI sign-off, 8b7c388 | met |

Every row that runs on transistors is met on the schematic at all five corners and in the
thirty mismatch samples, except the start-up row. Until the control logic exists valid follows
en, so with en raised a few ns before a clock edge or inside an amplify phase the first sample
taken with valid high comes before the bias has settled, and no start-up figure is printed (the
failure note on start-up with en at any point of the frame). The noise figure is an estimate from
.noise and kT/C: 208.8 uV in all, of which 155.8 uV is the reset term and 139.1 uV the amplify
term, with 78.4 uV from the bench's own source resistors printed apart and left out. The rows of
the model, the control logic and its flow are not built yet, and the core slew rows of
signoff/ota_core.toml, met on the schematic, wait for the drawn core.

![Rising and falling 1.0 V steps at tt, with the tail current](doc/plots/step_tt.png)

The plot is drawn by `doc/plots/plot_step.py` (`make plots`) from the step run at tt of the same
sign-off run.

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which
CI prints. The real-number model, the control logic with its flow, their planted faults and the
datasheet follow.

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
| ota_core | xschem/ota_core.sch, with ota.sch and abias.sch typed out by xschem/ota_sheets.py; drawn by layout/ota_core.tcl | two-stage Miller OTA and the replica-sensing adaptive-bias cell |
| bias | xschem/bias.sch | cascoded bias distribution from 10 uA, off and shunting ibias when en is low |
| tgate | xschem/tgate.sch | low-threshold transmission-gate unit, repeated in parallel per switch |
| nswitch | xschem/nswitch.sch | low-threshold NMOS switch unit for nodes that stay near vcm while switched (the reset-only capacitors) |
| clkgen | xschem/clkgen.sch | non-overlapping phases and switch drivers |
| baoslew | spice/baoslew.spice | the stage, composed by hand from the cells above |

The notes under doc/ give each block's design, the design review table and the design failures
met so far with their causes and fixes.

## Running it

The project needs ngspice, xschem, Magic, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the `signoff` command, which is the project's sign-off tool. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

On a fresh machine, these two commands do all the set-up themselves:

- `make step` runs the main job, the 1.0 V output step at typical, and prints its figures.
- `make test` builds the netlists from the schematics, draws and extracts ota_core (`make layout`,
  into build/layout) and passes the scripts' tests.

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
