# Rancap

Rancap is a capacitive position readout hard macro on IHP SG13G2 for the MEMS
tilt mirror of an optical-switch and link-alignment chip. It resolves
±250 fF around two 1 pF sense capacitors while the bonded sensor die adds up
to 10 pF of parasitic to each input. A chopped, autozeroed switched-capacitor
charge amplifier gives V_ex·ΔC/C_A (3.0 V/pF differential, ±0.75 V at full
scale), and a switched-capacitor filter limits the output to 200 Hz. A small
SystemVerilog sequencer wakes the macro from power-down and raises READY.

```
 CLK ─► sequencer (DVDD) ─► level shifters ─► clk_nonoverlap (AVDD) ─► Φ1 Φ2 ΦA ΦB
 PD  ─┘        └─► READY
                        VEX ─► vref ─► VMID (VEX/2)
 IBIAS ─► bias_gen ─► OTA and buffer bias
        EXC ◄── excitation switches (VMID in Φ1, VSS in Φ2)
 INP ─┐                  ┌── C_R, C_A ──┐
      ├─ input chopper ──┤   ota_fc      ├─ output chopper ─► FEOUTP/N ─► lpf ─► OUTP/N
 INN ─┘   (ΦA/ΦB)        └── autozero ──┘     (ΦA/ΦB)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V | analog supply and the one ground |
| DVDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VEX | input | 3.0 V | excitation reference |
| IBIAS | input | 10 µA into the pin | bias reference |
| CLK | input | DVDD | 500 kHz sample clock, high is phase 1 |
| PD | input | DVDD | power-down, active high, asynchronous |
| EXC | output | VSS to VMID | excitation to the mirror plate, at VMID in phase 1 and VSS in phase 2, at most 10 pF to ground besides the sensor |
| INP, INN | input | VMID | stator electrodes, at most 10 pF to ground each |
| FEOUTP, FEOUTN | output | 0.82 to 2.33 V | demodulated front-end output, valid at the end of phase 2; the common mode follows the mismatch of C_R and the sensor's base capacitance (design notes, front-end headroom) |
| OUTP, OUTN | output | VMID ± 0.375 V | filtered output, driven in phase 2 and held on C3 in phase 1, so capacitive load only |
| READY | output | DVDD | high when front-end samples are valid |
| TRIM[7] | input | DVDD | trim sign, 0 subtracts a positive ΔC (INP side raised), 1 a negative one |
| TRIM[6:0] | input | DVDD | trim magnitude, one unit a step, 0 to 127 units |

## Results

Every figure below is from the `signoff run signoff/rancap.toml` that
`.ci/run` made on a clean clone of commit 859ac3e on 2026-12-24, with
the drawn ota_fc and fe_caps from their extracted netlists (capacitance
only, the fingers of ota_fc merged) in every bench and every other block
from its schematic. "Worst" is the worst of the four corners of the locked
limits (tt, ss_cold, ss_hot, ff_hot). The run ended SIGNOFF OPEN with 40 of
41 rows met (the open one, chain_function, is pending because it does not
run in CI), and its four planted faults were caught. The whole chain is
from `make chain-corners`, outside CI (see below).

| row | limit | result | where |
|---|---|---|---|
| front-end gain, tt | 2.94 to 3.06 V/pF | 2.973 V/pF | tt |
| front-end gain, every corner | 2.55 to 3.45 V/pF | 2.705 to 3.296 V/pF | the MIM corners move C_A |
| gain change, 2 to 10 pF | at most 0.5 % | 0.0995 % | worst, ff_hot |
| INL over ±250 fF | at most 0.1 % FS | 0.0031 % FS | worst, ss_hot |
| INL of the charge the filter holds | at most 0.1 % FS | 0.0014 % FS | worst, ss_hot |
| settling over the last 100 ns, 2 and 10 pF | at most 150 uV | 77.1 uV | worst, ff_hot |
| input noise, 0 to 200 Hz | at most 20 aF | 12.45 aF at tt, 14.05 aF | worst, ss_hot; estimate from .noise folded by the model |
| residual offset, 3 sigma of 16 samples | at most 4 fF | 0.0016 fF | tt, mismatch |
| offset of OUT in each chop state, 3 sigma of 16 samples | at most 4 fF | 0.454 fF | tt, mismatch |
| ripple of OUT between chop states (stretch) | at most 25 aF | 6.87 aF | tt, worst of 16 samples |
| offset with 2 and 10 pF on the pins | within ±4 fF | 0.714 fF | worst, tt |
| READY after PD falls | at most 40 µs | 24.7 µs | every corner |
| first sample after READY | at most 0.1 % FS | 0.0003 % FS | worst, ss_hot |
| power-down current, 3.6 V, 85 °C | at most 1 µA | 0.60 µA | worst, ff_hot |
| active current | at most 280 µA | 210.4 µA | tt, one chop period after READY |
| OTA gain, phase-2 network, 10 pF | at least 66 dB | 79.2 dB | worst, ff_hot |
| OTA gain-bandwidth | at least 15 MHz | 26.8 MHz | worst, ss_hot |
| differential phase margin | at least 60° | 66.7° | worst, ss_cold (VMID buffer) |
| common-mode phase margin | at least 45° | 68.3° | worst, ss_hot |
| model against transistors, five ΔC values | at most 0.2 % FS | 0.033 % FS | worst, ff_hot |
| clock gap, filter early lead, chop edge | at least 5, 5 and 15 ns | 9.30, 9.93 and 27.5 ns | worst, ss_cold, ss_cold and ff_hot |
| sequencer testbench mismatches, unknown outputs after reset | 0 and 0 | 0 and 0 | RTL and gate netlist |
| sequencer flow violations, setup and hold slack | 0, at least 0 and 0 ns | 0, 599.5 ns and 0.130 ns | slow and fast corners, 5 % derate |
| trim range, input-referred, each sign | at least 250 fF | 359.2 to 423.6 fF | worst, ff_hot; `trim` bench through the front end |
| trim step | at most 4 fF | 3.34 fF | worst, ss_cold; `trim_caps` bench |
| smallest trim step (every step of one sign) | above 0 | 2.82 fF | worst, ff_hot; `trim_caps` bench |
| trim step error under mismatch, 16 samples | at most 0.5 step | 0.112 step | tt, sample 8 |
| residual after the trim search | at most 0.5 step | 0.298 step | worst, ss_cold; 181 fF of rest imbalance |
| gain change, code 0 to full code | at most 0.1 % | 0.0090 % | worst, ss_hot |
| phase-2 input common-mode step at full code | at most 0.5 mV | 0.276 mV | worst, tt (0.273 mV at code 0) |
| input noise at full code | at most 20 aF | 14.05 aF | worst, ss_hot; estimate as the noise row |
| VMID against VEX/2 | within ±0.5 % | -0.107 % | worst, ff_hot |
| whole chain against a 200 Hz response | at most 3 % FS | 1.142 % FS | worst, ff_hot, step three samples later; every corner in three variants on the circuits of 70b7abd, and the base deck at every corner on those of 0d95025 (1.039 % FS worst) and of 6c0f2a0 with the trim at code 0 (1.037 % FS worst), `make chain-corners`, not in CI (see signoff/pending) |

The stretch rows are printed and gate nothing: INL and the filter's held
charge meet the 0.03 % stretch, and noise misses the 8 aF stretch at every
corner. The rows not in the table (input common-mode step, VMID settling,
bias ratio) are met too; the run's report lists them.

The whole macro simulates at 3.5 to 3.8 CPU seconds per simulated
microsecond on the machine of the CI run above (wake bench, 49 us, 173 to
186 s a run, eight runs at a time on 8 cores), against the 2 s aimed for.
Machines differ: the clean-clone CI run of 1e707e2 gave 5.6 to 6.2 on
another machine the same day, and the CI run of f409c2d 8.3 to 10.0 on a
slower one again, so figures of different machines compare only through
the clock bench (bench run times below). The figure is the product of
accepted time points per microsecond, Newton iterations per point and time
per iteration, and the clock generator sets the point rate (design notes,
clock generator counted in serial transitions). Side by side on one machine
at tt, the present generator took the wake bench from 11.93 to 8.62 CPU-s
per simulated us and the clock bench from 6.30 to 3.82, against the former
one of a504f2f, and the trim took the front-end bench from 82.45 to
106.44 s (design notes, zero-point trim).

## Zero-point trim

Two arrays of 127 unit MIM capacitors on INP and INN, in binary groups of
1 to 64 units, subtract the mirror's imbalance at rest before the charge
amplifier. The selected groups on one pin step from VMID to VEX with the
C_R bottom plates in phase 2 and those on the other pin from VMID to VSS
with EXC, so the differential charge is VEX times the code's capacitance
and the common mode cancels. The trim-search bench (`benches/trim_search.py`)
finds the code from a read at code 0, a read at code +64 and a linear solve,
and checks it with one more run; the datasheet gives the procedure. The
trim's rows are in `signoff/rancap.toml`: the range through the front end
(`trim` bench), the step, its sign and its error under mismatch from the
group weights of the drawn fe_caps through the trim switches (`trim_caps`),
the residual of the search, the gain change and the input common-mode step
at full code, the input noise at full code (`noise`), and VMID against
VEX/2 (`vref`).

## Drawn cells

The front-end OTA ota_fc is drawn on the kit's PCells by
`scripts/layout_ota_fc.py` (78.4 by 139.9 um): the input pair interleaved
over two rows (abababa over bababab), so that the centroids of its two
devices coincide along the rows and lie a seventh of the row pitch apart
across them, the sinks, loads and cascodes interdigitated with dummies, and guard
rings round each region. `signoff/ota_fc.toml` checks it with the kit's DRC,
LVS against `cells/ota_fc.spice` and a capacitance-only extraction, and every
bench of `signoff/rancap.toml` simulates the extracted core. In the CI run
above `signoff/ota_fc.toml` ended SIGNOFF PASS: DRC and LVS clean, 687 fF of
extracted wiring, the core's own gain row at 79.2 dB (worst, ff_hot, against
66 dB), and its planted layout fault caught by LVS. The picture is
drawn by the same script (`make layout-picture`, with a temp folder of its
own as `make layout` has).

![ota_fc layout](doc/ota_fc_layout.png)

The front-end capacitors C_A and C_R and the two trim arrays are one cell,
fe_caps, drawn by `scripts/layout_fe_caps.py` (194.8 by 130.8 um) from the
netlist that `scripts/fe_caps_netlist.py` writes (one instance a unit). C_A
and C_R are four 250 fF units each in a 4 by 4 common-centroid array with a
ring of dummies, and the trim units sit in mirrored arrays beside it with
the same metal round every unit, so that each group gains the same wiring
per unit. The script stops if the centroids of paired groups differ by more
than 5 nm. `signoff/fe_caps.toml` holds it to the kit's DRC, LVS and a
capacitance-only extraction, and to the coupling from each input plate to
the other side's feedback plate (at most 100 aF). In the CI run above it
ended SIGNOFF PASS, with 62.6 aF of that coupling at every corner and its
planted layout fault (a feedback track on the wrong side, which shorts fbp
to fbn) caught by LVS. Every bench of `signoff/rancap.toml`, and the model
and noise benches by port, simulate its extracted netlist.

![fe_caps layout](doc/fe_caps_layout.png)

## Sequencer sign-off

The logic bench (`tests/logic/run_logic.sh`) checks the RTL and the gate
netlist against a reference model written from the wake sequence: SCLK,
CHOP on every fourth SCLK edge, the release of AZ and LRST after six SCLK
edges, READY after ten, and PD asserted and released at random points of the
count and of CLK (seeds 1 to 6, 120 power-down episodes each), on every
output change and in the middle of every CLK phase. Its reset test raises PD
from an unknown state with CLK stopped low, stopped high and running, and
counts outputs left unknown or floating. The flow script
(`scripts/flow_sequencer.sh`) routes the sequencer on the stock flow with
both Liberty corners, counts the router's DRC markers, the kit's KLayout DRC
and antenna markers on the final GDS, the antenna nets and the unrouted
nets, and times the routed block one corner at a time with a 5 % derate and
a combinational generated clock on the SCLK gate.

Not checked: the die-level density rules (left to the chip's fill), a
clock-gating check on the SCLK gate (OpenSTA infers none, because SCLK
clocks no register inside the block, so only the testbench's edge counts
guard SCLK against glitches), and separate RC corners (both timing corners
use the flow's one extraction).

## Using the project

You need the machine's EDA tools on PATH (ngspice with d_cosim, Icarus
Verilog, Yosys with read_slang, KLayout, OpenROAD), the IHP SG13G2 PDK under
`PDK_ROOT`, the stock OpenROAD flow under `FLOW_HOME`, and `signoff`, the
project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | builds the sequencer and its gate netlist, then runs every bench of the whole macro at the typical corner and prints its figures |
| `make test` | builds the same, installs pytest in `build/venv` and runs the tests of the model and the measurement scripts |
| `make layout` | draws the front-end core ota_fc and the capacitor cell fe_caps on the kit's PCells into `build/layout/`, extracts both with `signoff extract` and merges the parallel fingers of ota_fc into `build/layout/ota_fc_merged.spice`, the netlists every bench simulates |
| `make plots` | installs matplotlib in `build/venv` and writes the model's records (resolution against parasitic, filter response, mirror spectrum) to `build/plots/tt`, outside CI; the datasheet shows copies |
| `make logic` | runs the sequencer's self-checking testbench and reset test in Icarus, on the RTL and on its gate netlist |
| `make flow` | takes the sequencer through the stock OpenROAD flow to a routed block, runs the kit's DRC and antenna rules on it and times it at the slow and fast corners |
| `make chain` | runs the whole chain over one filter time constant at one corner (`CORNER=tt` by default), outside CI |
| `make chain-corners` | runs the chain in its three variants (`chain`, `chain_cable` with a heavier CLK cable, `chain_late` with the step three samples later) at the four corners side by side, and prints each run's figure, CPU time and point rate, outside CI |
| `make crossing` | runs each block's shortest bench at the four crossing corners of `benches/crossing.toml`, outside CI |

`make signoff` draws the cells and runs `signoff run signoff/rancap.toml`,
every bench at every corner of the locked limits. `.ci/run` also runs
`signoff/ota_fc.toml` and `signoff/fe_caps.toml`, the DRC, LVS and
extraction of each drawn cell with its own row and planted layout fault.
The headroom runs of the design notes are `signoff sim benches/long.toml
headroom --corner ss_cold`, and those at full trim code `headroom_trim`
with the corner's full-code trim as `--at trim_shift=423f` (ss) or `359f`
(ff). While
you work on one block, run one bench at one corner, for example
`signoff sim signoff/rancap.toml frontend --corner tt`.

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit each, listed as cells in `signoff/rancap.toml` |
| `circuits/` | the parents (`frontend`, `lpf`, `rancap_core`, `rancap`) and the d_cosim wrapper of the sequencer |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per bench of the sign-off configuration, and their scripts |
| `model/` | the Python model |
| `scripts/` | synthesis of the sequencer, its conversion to a SPICE netlist, its OpenROAD flow, the layouts of ota_fc and fe_caps with their shared output helper, the fe_caps netlist and the finger merge |
| `flow/` | the sequencer's flow settings and timing constraints |
| `tests/` | pytest tests, the sequencer's testbenches (`tests/logic/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configuration and the list of open items (`signoff/pending`) |
| `doc/` | the design review, the design notes and the datasheet |

### Writing a front-end bench

A bench of the analog core without the sequencer is put together from the
pieces in `benches/lib`. `frontend_bench.spice` places the core
(`rancap_core`) with its supplies and pin loads (`frontend_core.spice`) and
holds the TRIM pins at the static code that the deck sets with the
parameters `trim_code` (0 to 127) and `trim_sign`. A deck that steps the
code includes `frontend_core.spice` alone and drives the pins itself, as
`trim.sp` does. One of two drive files
sets its timing through bench drivers. In both, CLK runs from t = 0 with
phase 1 while it is high, PDA falls at 0.2 us and AZ at 4.02 us, so the
first converted samples end at 6 us.

| file | chop state | used by |
|---|---|---|
| `stair_drive.spice` | alternates every sample from `chop_start`, which the deck sets (8.02 us puts the samples that end at 8 + 4k us in state A and those 2 us later in state B) | frontend, gain, inl, offset_unequal, model_frontend |
| `frontend_drive.spice` | state A up to the sample that ends at 10 us, then state B for four samples | headroom |

The offset and filter_gain benches write the same drive lines into the deck, with chop timing of their own.

The sensor comes from `sensor.spice` (fixed ΔC) or `sensor_stair.spice`,
whose staircase moves the ΔC in steps of `dstep` each time its control
voltage rises by one volt. Step it only in phase 1, while the autozero
holds the input nodes, and read the front-end output 30 ns before a CLK
rising edge, at the end of phase 2. The front end presets its common-mode
loop while AZ is high, so the input common mode starts 2 to 5 mV from its
settled level when AZ falls and halves that in every sample; read from
7.97 us on (design notes, common-mode preset of the front end). The macro benches (wake, powerdown, active, chain) use
`macro_bench.spice` instead, which drives CLK and PD into the whole macro
with its sequencer, and each deck sets the CLK cable capacitance
`clk_cable` and the trim code.

Open items, with their measured figures and reasons, are listed in
`signoff/pending`. CI prints that list on every run.

## Bench run times

Run time of each bench over all its runs, from the run folders of the CI run
above (`python3 scripts/bench_times.py`, the time from each run's command
file to its last log line). Every run is one ngspice thread, and signoff ran
eight at a time on 8 cores, so each figure is close to its CPU time. The
whole `.ci/run` took 13.8 minutes of wall time and 96 CPU minutes (user
5755 s and system 22 s of the whole job), with nothing else running on the
machine, within the 240 CPU minutes of a 2-core CI machine and the 60
minutes on 8 cores.

The clock bench, which the trim does not touch, gives each machine's speed
(review L3). Its four runs took 47 s on the machine of this run, 67 s on
the machine of a clean-clone CI run of 1e707e2 on the same day (the same
circuits and benches without the trim_noise row, which the noise bench
already printed), and 143 s on the machine of the CI run of 4c441ca. The
run of 1e707e2 printed the same figures for every row it held and took 157 CPU minutes and 22.8
minutes. The run of 4c441ca, before the trim, took 205 CPU minutes. On that
slowest machine the present CI would take roughly 230 to 290 CPU minutes:
the lower figure scales this run by the ratio of the benches that both runs
hold (0.42), which carries the trim's added cost, and the higher by the
clock bench's ratio (0.33). That is a projection, not a run, and its upper
part lies over the 240.

A clean-clone CI run of 1b2f24b (the review commit after this run: crossing
and headroom configuration, comments and a shared layout output helper) on
the same machine printed the same figures and took 113 CPU minutes (user
6773 s, system 29 s) and 16.5 minutes, 18 % more than the run above with
nothing else of this work running, so this machine too varies from run to
run. That clone had no lock folder beside it, so its lock check read N/A.

| bench | runs | time, s | longest run, s |
|---|---|---|---|
| offset | 16 (mismatch at tt) | 1603 | 111 |
| wake | 4 | 722 | 186 |
| gain | 4 | 490 | 125 |
| inl | 4 | 480 | 127 |
| active | 1 | 354 | 354 |
| offset_unequal | 4 | 319 | 82 |
| trim | 4 | 261 | 69 |
| frontend | 4 | 224 | 58 |
| powerdown | 4 | 173 | 50 |
| stability | 4 | 59 | 21 |
| clock | 4 | 47 | 13 |
| vref | 4 | 39 | 10 |
| ota, ota_cm, bias | 4 each | 7, 6 and 2 | 2 |
| trim_caps | 20 (16 mismatch at tt) | 7 | under 1 |
| all | 89 | 4793 | |

The noise, model, trim_search, logic and flow benches are command benches
with no run folder of this kind and are not in the table. From the times of
their command logs in the same run, the model bench took 499 s over its
four corners (one front-end transient each, the same circuit and stimulus
as the INL bench), trim_search 266 s (two transients and a check run a
corner), flow 58 s, noise 29 s and logic 2 s. The four planted faults of
`signoff/rancap.toml` took 56 s of wall time, and `signoff/ota_fc.toml` and
`signoff/fe_caps.toml` 6 and 5 s.

The chain benches (`make chain`, `make chain-corners`) are not in CI. On the
circuits of 70b7abd, all three variants finished and met chain_function at
every corner. The base deck and `chain_cable` ran eight at a time on this
machine and took 150 to 162 CPU minutes a run (10.6 to 11.4 CPU-s per
simulated us); the four `chain_late` runs (`make chain-corners` of
0186ca0, whose circuits and benches are those of 70b7abd) shared the
machine with up to four other single-thread runs for part of their time and
took 126 to 136 (8.9 to 9.6 CPU-s per simulated us). The four corners of one variant
alone take 525 to 630 CPU minutes:

| corner | base deck, % FS | chain_cable, % FS | chain_late, % FS | CPU minutes a run |
|---|---|---|---|---|
| tt | 0.7584 | 0.7584 | 0.8505 | 158, 160 and 132 |
| ss_cold | 0.5538 | 0.5539 | 0.6804 | 161, 162 and 136 |
| ss_hot | 0.5532 | 0.5532 | 0.6798 | 150, 151 and 126 |
| ff_hot | 1.039 | 1.039 | 1.142 | 158, 157 and 132 |

The chain_late figures are about 0.1 % FS higher at every corner, as the
model's filter recurrence predicts for a step one read later in its chop
state (design notes, whole chain against the 200 Hz reference).

After the common-mode preset of the front end, `VARIANTS=chain JOBS=4 make
chain-corners` ran the base deck at the four corners on the circuits of
0d95025, four runs side by side, with a CI run sharing the machine for the
last 50 minutes. Every run finished and met the row, with the figures of
the base deck above to the last printed digit:

| corner | base deck, % FS | CPU minutes | points per us |
|---|---|---|---|
| tt | 0.7584 | 131 | 405 |
| ss_cold | 0.5538 | 134 | 409 |
| ss_hot | 0.5532 | 127 | 383 |
| ff_hot | 1.039 | 134 | 402 |

The chain_cable and chain_late variants were not run again on these
circuits.

With the trim built and held at code 0, `VARIANTS=chain JOBS=4 make
chain-corners` ran the base deck at the four corners on the circuits of
6c0f2a0, with the capacitor cell from its schematic, four runs side by
side, each taking 104 to 112 CPU minutes. Every run met the row, within
0.002 % FS of the figures above, so code 0 leaves the chain as it was:

| corner | base deck, % FS |
|---|---|
| tt | 0.7581 |
| ss_cold | 0.5543 |
| ss_hot | 0.5536 |
| ff_hot | 1.037 |

The chain with the drawn fe_caps has not been run.
