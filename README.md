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

Every transistor figure below simulates ota_core as the extraction of its drawn layout
(capacitance only, identical fingers merged, the MIM plate overlap that Magic counts twice taken
off, the ota_core layout note) and the other cells as
schematic transistors with the kit's junction areas and estimated wire loads. The function bench
also runs baoslew_ctrl as kit standard cells from the stock flow's synthesis. The model rows
compare the real-number model, fitted at the corner from block runs of the same netlists, with the
transistors. The flow bench has no process corner, and the logic bench runs at tt, where it fits
the model that its bench runs on; both are listed under tt. The
figures are from the sign-off run `signoff run signoff/baoslew.toml` that `.ci/run` made in a
clean clone of commit e7ad059 (empty HOME, plain PATH), typed out from that run's report by
`doc/results_table.py`. The whole of `.ci/run` took 1111 s of wall time on 8 cores;
signoff/baoslew.toml ended SIGNOFF OPEN, with every failing item on the pending list, so the
stage is not signed off: only SIGNOFF PASS is. signoff/ota_core.toml ended SIGNOFF PASS. The fs_hot column is the kit's fs corner (nmos slow, pmos
fast) at 1.71 V and 125 C. The gain and THD rows read the value that the ADC holds, by the charge
on its array's floating top plate after its switch opens.

| Figure | Limit | Typical (tt) | fs_hot | Worst | Unit | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|
| settling, rising 1.0 V step, 0.5 mV | at most 400 | 171.5 | 200.4 | 223.7 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, falling 1.0 V step, 0.5 mV | at most 400 | 114.9 | 87.51 | 149.6 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, rising step, 0.25 mV (stretch) | at most 400 | 181.4 | 211.5 | 236.6 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | not judged |
| settling, falling step, 0.25 mV (stretch) | at most 400 | 129 | 103.5 | 168.1 (ss_hot) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | not judged |
| slew rate, rising | at least 40 | 76.94 | 91.23 | 65.71 (ss_cold) | V/us | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| slew rate, falling | at least 40 | 235.7 | 219.3 | 201.3 (ff_hot) | V/us | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| overshoot, rising step | at most 5 | 0.01514 | 0.01482 | 0.02267 (ff_hot) | % | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| overshoot, falling step | at most 5 | 0.004683 | 0.823 | 1.406 (ff_hot) | % | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, rising step | at least 4 | 5.961 | 6.575 | 5.494 (ss_cold) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, falling step | at least 4 | 6.509 | 7.046 | 5.814 (ss_cold) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, rising step, 1.89 V | at most 400 | 169.5 | 193.1 | 218.5 (ss_hot vdd=1.89) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, falling step, 1.89 V | at most 400 | 112.8 | 88.17 | 146.1 (ss_hot vdd=1.89) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| overshoot, rising step, 1.89 V | at most 5 | 0.01501 | 0.01423 | 0.02051 (ff_hot vdd=1.89) | % | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| overshoot, falling step, 1.89 V | at most 5 | 0.004439 | 0.9187 | 1.741 (ff_hot vdd=1.89) | % | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, rising step, 1.89 V | at least 4 | 6.166 | 6.89 | 6.019 (ss_cold vdd=1.89) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, falling step, 1.89 V | at least 4 | 6.772 | 7.369 | 6.439 (ss_cold vdd=1.89) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| quiescent supply current | at most 280 | 259.5 | not run at fs_hot | 259.5 (tt) | uA | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| phase margin, amplify phase | at least 55 | 86.38 | 84.39 | 82.31 (ff_hot) | deg | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| phase margin, reset phase | at least 55 | 82.58 | 80.91 | 78.01 (ff_hot) | deg | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| THD of the held value, 1.2 Vpp output, 64 samples | at most -66 | -78.75 | -78.38 | -72.46 (ss_cold) | dB | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| THD of the held value at tt (stretch) | at most -72 | -78.75 | not run at fs_hot | -78.75 (tt) | dB | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | not judged |
| output noise at ss_hot (estimate) | at most 250 | not run at tt | not run at fs_hot | 211.8 (ss_hot) | uV | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| gain from held samples | 1.98 to 2.02 | 1.998 | 1.997 | 1.997 (fs_hot) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| gain from held samples at tt | 1.98 to 2.02 | 1.998 | not run at fs_hot | 1.998 (tt) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| start-up, en to first good sample | at most 10 | 7.2 | 7.2 | 7.2 (ss_hot) | us | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| untrimmed offset at midscale, mean and 3 sigma | reported | 1.062 to 1.375 | not run at fs_hot | 1.375 (tt, 3sigma of 10 samples) | mV | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | not judged |
| model against transistors, settling | at most 15 | 1.655 | not run at fs_hot | 1.655 (tt) | % | model against extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| model against transistors, every corner (stretch) | at most 15 | 1.655 | 0.7809 | 3.67 (ss_cold) | % | model against extracted ota_core, other cells schematic | CI sign-off, e7ad059 | not judged |
| model's own settling, rising 1.0 V step | at most 400 | 168.8 | not run at fs_hot | 168.8 (tt) | ns | model fitted to extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| model's own settling, falling 1.0 V step | at most 400 | 113 | not run at fs_hot | 113 (tt) | ns | model fitted to extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| sequencer bench around the model, failures | 0 | 0 | not run at fs_hot | 0 (tt) |  | RTL and model in Icarus | CI sign-off, e7ad059 | met |
| sequencer reset test, unknown outputs | 0 | 0 | not run at fs_hot | 0 (tt) |  | RTL and routed gates in Icarus | CI sign-off, e7ad059 | met |
| sequencer setup slack, slow and fast | at least 0 | 297.8 | not run at fs_hot | 297.8 (tt) | ns | routed gates | CI sign-off, e7ad059 | met |
| sequencer hold slack, slow and fast | at least 0 | 0.1757 | not run at fs_hot | 0.1757 (tt) | ns | routed gates | CI sign-off, e7ad059 | met |
| sequencer violations after routing | 0 | 0 | not run at fs_hot | 0 (tt) |  | routed gates | CI sign-off, e7ad059 | met |
| sequencer slew, capacitance and fanout violations | 0 | 0 | not run at fs_hot | 0 (tt) |  | routed gates | CI sign-off, e7ad059 | met |
| settling, rising step, mismatch | at most 400 | 116.3 to 176.8 | 166.5 to 210.5 | 232 (ss_hot sample 5) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, falling step, mismatch | at most 400 | 29.72 to 140.5 | 57.21 to 143.3 | 178 (ss_hot sample 8) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, rising step, mismatch | at least 4 | 3.499 to 6.454 | 4.046 to 7.289 | 3.182 (ss_cold sample 1) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | missed, pending |
| peak over quiescent tail, falling step, mismatch | at least 4 | 4.53 to 7.164 | 4.943 to 7.379 | 3.883 (ss_cold sample 1) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | missed, pending |
| settling, rising step, mean plus 3 sigma | at most 400 | 111.2 to 217.1 | 151.4 to 235.8 | 269.7 (ss_hot, 3sigma of 10 samples) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| settling, falling step, mean plus 3 sigma | at most 400 | 14.11 to 195.5 | 12.53 to 165.9 | 242.2 (ss_hot, 3sigma of 10 samples) | ns | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| peak over quiescent tail, rising step, mean less 3 sigma | at least 4 | 3.14 to 8.114 | 3.527 to 8.917 | 2.876 (ss_cold, 3sigma of 10 samples) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | missed, pending |
| peak over quiescent tail, falling step, mean less 3 sigma | at least 4 | 3.604 to 8.232 | 4.302 to 8.634 | 2.833 (ss_cold, 3sigma of 10 samples) |  | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | missed, pending |
| overshoot, falling step, 1.89 V, mismatch | at most 5 | not run at tt | not run at fs_hot | 2.635 (ff_hot vdd=1.89 sample 1) | % | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | met |
| quiescent supply current, mismatch | at most 280 | 252.2 to 301.3 | not run at fs_hot | 301.3 (tt sample 1) | uA | extracted ota_core, other cells schematic | CI sign-off, e7ad059 | missed, pending |

Every nominal row is met at the five corners and at 1.89 V. The boost under mismatch is not:
sample 1 of the sign-off is a die whose falling boost device conducts at rest (an idle tail of
69 to 97 uA against 45), which draws 301.3 uA at tt and lowers its boosts to 3.18 to 4.48, and
the mean less three sigma of the boost misses four at tt, ss_cold and fs_hot. A hundred dies at
ss_cold outside CI (`make sweep-step-hundred` on commit 33b0308, whose circuits are those of the
sign-off) give a falling boost of mean 5.47, standard deviation 0.58 and least 3.64, and
five of them rest with more than 55 uA in the tail. These rows stand unmet in signoff/pending; the
adaptive-bias note and the failure note on the falling boost over a hundred dies give the cause,
the attempts and their figures. The noise figure is an estimate from .noise and kT/C, of which the
reset and amplify terms and the bench's own source resistors, left out, are printed apart by the
noise bench. The start-up figure is the worst of five start-ups with en raised at different
offsets from the clock.

The first stage was designed for the kit's fs corner after the third review found the boost
collapsing there (the failure note on the boost collapse at fs_hot): both input pairs have their
wells on a supply and low-threshold nmos loads, and keep 0.19 V or more beyond saturation at nine
corners of process skew and temperature (`make sweep-headroom` on commit 33b0308, the input pair
headroom note). `make sweep-crossings`
runs the skews sf and fs at both temperatures and ff cold outside CI (the crossings note).

signoff/ota_core.toml checks the drawn core alone. In the same CI run it ended SIGNOFF PASS: DRC
in the PDK's KLayout deck and Magic's full rules, LVS, the extraction, the planted layout fault,
and the core's slew rows on the extracted core. The four planted faults (a decimal slip in the
falling boost device, the reset-only capacitor across Cc switched by the amplify phase, the
sequencer's synchroniser cleared on the clock, and a gate jumper drawn too close) were each
caught by their rows.

![Rising and falling 1.0 V steps at tt, with the tail current](doc/plots/step_tt.png)

![ota_core as drawn](doc/plots/ota_core_layout.png)

The step plot is drawn by `doc/plots/plot_step.py` from the step run at tt of the same sign-off
run, the noise densities in the datasheet by `doc/plots/plot_noise.py` from its noise run at
ss_hot, and the layout by `doc/plots/plot_layout.py` from the GDS that `make layout` writes at
that commit (`make plots STEP_RUN=... NOISE_RUN=...`). The model's spectra and THD against input
frequency (`make model-spectra`) are in the model note and the datasheet, doc/datasheet.rst.

signoff/pending, which CI prints, holds the rows of the gain of four, which is not built yet, the
boost and quiescent-current rows under mismatch that the design misses, and the misses of the
runs outside CI (thirty samples at sf_cold and fs_cold, a hundred at ss_cold).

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
| valid | output | CMOS 1.8 V | high once the samples are good; low from the fall of a drop of en of at least 400 ns (function bench, CI sign-off of e7ad059) until the bias has settled again |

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

The project needs ngspice, xschem, Magic, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow when unset), the sky130A kit under
`$PDK_ROOT` (/opt/pdk when unset, as signoff takes it; make stops with a message naming the kit
path when no sky130A kit is there), Python 3 with numpy, scipy and pytest, and the `signoff` command, which is the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up themselves:

- `make step` runs the main job, the 1.0 V output step at typical, and prints its figures.
- `make test` builds the netlists from the schematics, draws and extracts ota_core (`make layout`,
  into build/layout), synthesises baoslew_ctrl with the stock flow and types its gates out as a
  SPICE netlist of kit cells (`make ctrl`, into build/flow and build/ctrl) and passes the scripts'
  tests.

Both use the python3 on PATH when it has numpy, scipy and pytest. Otherwise they make a virtual
environment in build/venv and put it first on PATH, because a clean machine's system python3 has
no pytest and refuses pip. signoff runs the measurement scripts as `python3 benches/X.py`, so
they need the same python3 first on PATH when signoff is run by hand.

CI is `.ci/run`, which must pass in a clone with nothing beside it, an empty HOME and a plain
PATH. It takes the kit from /opt/pdk when PDK_ROOT is unset, as signoff does, installs make and
python3-venv with apt, checks that the EDA tools are on PATH, makes build/venv with numpy, scipy
and pytest and puts it first on PATH, runs `make test`, then `signoff run` on every configuration
in signoff/, and prints signoff/pending. The logic bench (`rtl/logic.sh`) and the flow bench
(`flow/flow.py`) run inside the sign-off as command benches; `make ctrl-check` simulates the gate
netlist alone on the kit's transistors at tt.

`make model-spectra` fits the model at every corner and records from it a 4096-point coherent
spectrum (SNDR, THD, SFDR) and THD against input frequency up to 31/64 MHz under build/model, and
draws `doc/plots/model_spectrum_tt.png` and `doc/plots/model_thd_frequency.png` (matplotlib,
which it installs into build/venv when it is missing). Its figures are recorded in the model note.
`make sweep-bias-startup` runs the stage from en with the sample phase held at every corner, the
run behind the sequencer's count (the sequencer note).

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

## Licence

baoslew is released under the Apache License, Version 2.0 (the file LICENSE).
