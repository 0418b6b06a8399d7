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

A small sequencer, baoslew_ctrl, holds the stage in its sample phase and valid low after en rises
until the bias has settled, and drops valid at once when en falls. A real-number SystemVerilog
model, fitted at each corner to block simulations of the transistors, carries the long records
(4096-point spectra) that a transistor run cannot. The datasheet is doc/datasheet.rst.

```
     en -----+--------------------------------+
     clk ---+|                                |       vdd  vdd_tail  vss  ibias
            ||                                |        |      |       |     |
      +-----vv--------+                   +---v--------v------+-------v-----v---+
      | baoslew_ctrl  |--> valid          |          bias (cascoded)            |
      +---+-------+---+                   +------------------+------------------+
          | clk   | run                                      | vbp vbn
      +---v-------v---+                                      v
      |    clkgen     | phi1 phi1e phi2 track   +---------------------------+
      | non-overlap,  |---> gates of S1 to S5   | ota_core: ota + abias     |
      | switch drivers|     and the ADC switch  |                           |
      +---------------+                         |                           |
 vin --[S1]--+-- Cs --+                         |                           |
 vref --[S3]-+        +---- x ----------------->| inn                   out |--+--> out --[ADC switch]-- 2 pF
 vin --[S2]--+-- Cf --+                         | inp = vcm                 |  |
 out --[S4]--+        +---[S5, phi1e]-----------------------------------------+--+
```

## Results

Every figure below simulates ota_core as the extraction of its drawn layout (capacitance only,
identical fingers merged, the ota_core layout note) and the other cells as schematic transistors
with the kit's junction areas and estimated wire loads. The figures are from the sign-off run
`signoff run signoff/baoslew.toml` that `.ci/run` made in a clean clone of commit 6477d93 (empty
HOME, plain PATH), whose circuits and benches are those described here. The table was typed out
from that run's report by `doc/results_table.py`. The whole of `.ci/run` took 354 s of wall time on
8 cores. The CI run of commit 3ecb52f, in which the extracted netlist's wiring capacitors are
written in a fixed order (Magic lists them in another order on each build), gave the same table to
four digits except THD, -79.45 dB at tt and -72.71 dB at ss_cold, and took 312 s.

| Figure | Limit | Typical (tt) | Worst | Unit | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| settling, rising 1.0 V step, 0.5 mV | at most 400 | 198.7 | 269.6 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| settling, falling 1.0 V step, 0.5 mV | at most 400 | 96.85 | 163.8 (ff_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| settling, rising step, 0.25 mV (stretch) | at most 400 | 210.3 | 284.9 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | not judged |
| settling, falling step, 0.25 mV (stretch) | at most 400 | 111.8 | 187.2 (ff_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | not judged |
| slew rate, rising | at least 40 | 105.9 | 68.47 (ss_cold) | V/us | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| slew rate, falling | at least 40 | 263.6 | 209.9 (ff_hot) | V/us | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| overshoot, rising step | at most 5 | 0.01293 | 0.01646 (ff_cold) | % | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| overshoot, falling step | at most 5 | 0.005408 | 3.532 (ff_hot) | % | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| peak over quiescent tail, rising step | at least 4 | 5.551 | 5.012 (ss_cold) |  | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| peak over quiescent tail, falling step | at least 4 | 5.656 | 5.351 (ss_cold) |  | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| quiescent supply current | at most 280 | 249.2 | 249.2 (tt) | uA | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| phase margin, amplify phase | at least 55 | 88.03 | 85.51 (ff_hot) | deg | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| phase margin, reset phase | at least 55 | 87.05 | 85.8 (ff_cold) | deg | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| THD, 1.2 Vpp output, 64 samples | at most -66 | -79.49 | -72.76 (ss_cold) | dB | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| output noise at ss_hot (estimate) | at most 250 | not run at tt | 212 (ss_hot) | uV | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| gain from sampled outputs | 1.98 to 2.02 | 1.996 | 1.993 (ff_hot) |  | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| start-up, en to first good sample | at most 10 | no value | no value | us | | CI sign-off, 6477d93 | missed, pending |
| settling, rising step, mismatch | at most 400 | 193.9 to 209.4 | 282.8 (ss_hot sample 4) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| settling, falling step, mismatch | at most 400 | 53.92 to 139.9 | 183 (ss_hot sample 4) | ns | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| peak over quiescent tail, rising step, mismatch | at least 4 | 5.211 to 6.168 | 4.64 (ss_cold sample 5) |  | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| peak over quiescent tail, falling step, mismatch | at least 4 | 4.619 to 7.032 | 4.384 (ss_hot sample 4) |  | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |
| quiescent supply current, mismatch | at most 280 | 234.5 to 262.8 | 262.8 (tt sample 6) | uA | extracted ota_core, other cells schematic | CI sign-off, 6477d93 | met |

Every row that runs on transistors is met at all five corners and in the thirty mismatch samples,
except the start-up row. Until the control logic exists valid follows en, so with en raised a few
ns before a clock edge or inside an amplify phase the first sample taken with valid high comes
before the bias has settled, and no start-up figure is printed (the failure note on start-up with
en at any point of the frame). The noise figure is an estimate from .noise and kT/C: 212.0 uV in
all, of which 159.5 uV is the reset term and 139.7 uV the amplify term, with 78.1 uV from the
bench's own source resistors printed apart and left out.

The falling boost under mismatch is the weakest statistic of the stage. Forty samples at tt gave
one die at 3.23 and the rest at 4.62 or more, and the first CI run with the merged netlist, whose
seeds fell on other dies, failed the row with two of ten (the failure note on the falling boost
under mismatch). The drawn core cost settling and slew against the schematic: the CI sign-off of
commit 8b7c388, before the layout, gave 252.9 ns rising at ss_hot and 84.5 V/us rising at
ss_cold.

In that run signoff/baoslew.toml ended SIGNOFF OPEN, so the stage is not signed off: every item
that failed is on the pending list. signoff/ota_core.toml checks the drawn core alone. In the same
CI run it ended SIGNOFF PASS: DRC in the PDK's KLayout deck and Magic's full rules, LVS, the
extraction, the planted layout fault, and the core's slew rows on the extracted core at tt, ss_cold
and ff_hot, at worst 67.1 V/us rising (ss_cold) and 204.4 V/us falling (ff_hot) against 40 V/us.

![Rising and falling 1.0 V steps at tt, with the tail current](doc/plots/step_tt.png)

![ota_core as drawn](doc/plots/ota_core_layout.png)

The step plot is drawn by `doc/plots/plot_step.py` from the step run at tt of the same sign-off
run, and the layout by `doc/plots/plot_layout.py` from the GDS that `make layout` writes at that
commit (`make plots`).

The real-number model of the stage (`model/baoslew_model.sv`, the model note) is fitted at each
corner from block runs of the stage by `model/fit.py`, the command of the model bench, which also
runs the step bench and compares the model's 1.0 V steps with the transistors'. `signoff sim
signoff/baoslew.toml model --corner CORNER --samples 0` at commit f028f85 gave a settling error of
4.85% at tt against the specification's 15% (model 190.5 ns rising and 101.5 ns falling against
198.7 ns and 96.8 ns), 10.3% to 11.3% at ss_hot, ss_cold and ff_hot, and 26.3% at ff_cold, where
the model's falling step is slow (the failure note on the model's falling step at ff_cold). These
runs are not from a CI sign-off.

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which
CI prints. The control logic with its flow, its planted fault and the datasheet follow.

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
| valid | output | CMOS 1.8 V | high once the samples are good; low from en's fall until the bias has settled again |

en must be held low while vdd ramps and until vdd is within its range, and must not be tied
high. The sequencer is reset only by en low, so a stage powered up with en high could assert
valid before its bias has settled. With en held low through the ramp, valid rises at the seventh
rising clock edge after en's release (6 to 7 us), and the first sample taken with valid high is
the next one.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| ota_core | xschem/ota_core.sch, with ota.sch and abias.sch typed out by xschem/ota_sheets.py; drawn by layout/ota_core.tcl | two-stage Miller OTA and the replica-sensing adaptive-bias cell |
| bias | xschem/bias.sch | cascoded bias distribution from 10 uA, off and shunting ibias when en is low |
| tgate | xschem/tgate.sch | low-threshold transmission-gate unit, repeated in parallel per switch |
| nswitch | xschem/nswitch.sch | low-threshold NMOS switch unit for nodes that stay near vcm while switched (the reset-only capacitors) |
| clkgen | xschem/clkgen.sch | non-overlapping phases and switch drivers |
| baoslew_ctrl | rtl/baoslew_ctrl.sv; flow/ | enable sequencer: en's release through a two-flop synchroniser, four frames of held sample phase, then run and valid; synthesised and routed by the stock OpenROAD flow on sky130hd, and simulated in the stage as kit standard cells |
| baoslew | spice/baoslew.spice | the stage, composed by hand from the cells above; baoslew_analog is the stage without its sequencer, which the block benches drive with the clock generator enabled by en |
| baoslew_model | model/ | real-number SystemVerilog model of the stage, and the bench that fits it |

The notes under doc/ give each block's design, the design review table and the design failures
met so far with their causes and fixes.

## Running it

The project needs ngspice, xschem, Magic, Icarus Verilog, the sky130A kit under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and the `signoff` command, which is the project's sign-off tool. Only a run whose last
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

`make model-spectra` fits the model at every corner and records from it a 4096-point coherent
spectrum (SNDR, THD, SFDR) and THD against input frequency up to 31/64 MHz under build/model, and
draws `doc/plots/model_spectrum_tt.png` and `doc/plots/model_thd_frequency.png` (matplotlib). Its
figures are recorded in the model note.

`make sweep-pair` and `make sweep-switches` repeat the block sweeps behind the sizing notes. Three
longer runs sit outside CI and their results are recorded in the notes: `make sweep-clkgen` (the
phase timing at five corners, each nominal and with five mismatch seeds), `make sweep-crossings`
(the step, slew, loop and core benches with the passives against the transistors: ss with low
resistors and capacitors, ff with high ones) and `make sweep-thd-frequency` (THD against input
frequency up to 31/64 MHz at every corner). `benches/sweeps/sweep.py` runs them in plain ngspice,
four runs at a time, one folder a run under build/sweeps/. The crossings and the THD sweep simulate
the netlists that signoff/baoslew.toml gives, ota_core extracted, and their notes record runs on
the extracted core beside the earlier runs on the schematic. The pair sweep compares candidate
devices alone, and the switch and clock-generator sweeps run on the schematics of their cells,
which are not drawn.
