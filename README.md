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
        EXC ◄── excitation switches (VEX in Φ1, VMID in Φ2)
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
| EXC | output | VMID to VEX | excitation to the mirror plate, at most 10 pF to ground besides the sensor |
| INP, INN | input | VMID | stator electrodes, at most 10 pF to ground each |
| FEOUTP, FEOUTN | output | VMID ± 0.42 V | demodulated front-end output, valid at the end of phase 2 |
| OUTP, OUTN | output | VMID ± 0.375 V | filtered output |
| READY | output | DVDD | high when front-end samples are valid |

## Results

Every figure below is from the schematic (transistors, no layout extracted
yet), from the `signoff run signoff/rancap.toml` that `.ci/run` made on a
clean clone of the second commit of this work on 2026-12-22. A run of the
first commit gave the same figures, except active current, whose bench
stopped in that run. "Worst" is the worst of
the four corners of the locked limits (tt, ss_cold, ss_hot, ff_hot).

| row | limit | result | where |
|---|---|---|---|
| front-end gain, tt | 2.94 to 3.06 V/pF | 2.996 V/pF | tt |
| front-end gain, every corner | 2.55 to 3.45 V/pF | 2.723 to 3.325 V/pF | the MIM corners move C_A |
| gain change, 2 to 10 pF | at most 0.5 % | 0.189 % | worst, ff_hot |
| INL over ±250 fF | at most 0.1 % FS | 0.003 % FS | worst, ss_hot |
| input noise, 0 to 200 Hz | at most 20 aF | 9.5 aF at tt, 13.1 aF | worst, ff_hot; estimate from .noise folded by the model |
| residual offset, 3 sigma of 16 samples | at most 4 fF | 0.003 fF | tt, mismatch |
| offset with 2 and 10 pF on the pins | within ±4 fF | 0.13 fF at tt, 1.03 fF at ff_hot | ss_hot did not finish, see signoff/pending |
| READY after PD falls | at most 40 µs | 24.7 µs | every corner |
| first sample after READY | at most 0.1 % FS | 0.0001 % FS | worst, ff_hot |
| power-down current, 3.6 V, 85 °C | at most 1 µA | 0.59 µA (0.58 µA of it DVDD) | worst, ff_hot |
| active current | at most 280 µA | 184.5 µA (170.3 µA AVDD, 14.0 µA VEX, 0.18 µA DVDD) | tt, one chop period after READY |
| OTA gain, phase-2 network, 10 pF | at least 66 dB | 79.2 dB | worst, ff_hot |
| OTA gain-bandwidth | at least 15 MHz | 28.1 MHz | worst, ss_hot |
| differential phase margin | at least 60° | 66.2° | worst, ss_cold (VMID buffer) |
| common-mode phase margin | at least 45° | 81.8° | worst, ss_hot |
| whole chain against a 200 Hz response | at most 3 % FS | not measured in CI | see signoff/pending |

The stretch rows are printed and gate nothing: INL 0.003 % FS meets the
0.03 % stretch, and noise (9.2 to 13.1 aF) misses the 8 aF stretch at every
corner.

## Using the project

You need the machine's EDA tools on PATH (ngspice with d_cosim, Icarus
Verilog, Yosys with read_slang), the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | builds the sequencer and its gate netlist, then runs every bench of the whole macro at the typical corner and prints its figures |
| `make test` | builds the same, installs pytest in `build/venv` and runs the tests of the model and the measurement scripts |

`make signoff` runs `signoff run signoff/rancap.toml`, every bench at every
corner of the locked limits, which takes about 35 minutes on 8 cores. While
you work on one block, run one bench at one corner, for example
`signoff sim signoff/rancap.toml frontend --corner tt`.

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit each, listed as cells in `signoff/rancap.toml` |
| `circuits/` | the parents (`frontend`, `lpf`, `rancap_core`, `rancap`) and the d_cosim wrapper of the sequencer |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per bench of the sign-off configuration, and their scripts |
| `model/` | the Python model |
| `scripts/` | synthesis of the sequencer and its conversion to a SPICE netlist |
| `signoff/` | the locked limits, the configuration and the list of open items (`signoff/pending`) |
| `doc/` | the design review, the design notes and the datasheet |

Open items, with their measured figures and reasons, are listed in
`signoff/pending`. CI prints that list on every run.

## Bench run times

CPU time of each bench over all its runs, taken from the run folders of the
run of the first commit (8 runs at a time on 8 cores). That run took 33
minutes of wall time, and the CI run above 32 minutes.

| bench | runs | CPU time, s | longest run, s |
|---|---|---|---|
| inl | 4 | 3419 | 917 |
| offset | 16 (mismatch at tt) | 3044 | 218 |
| wake | 4 | 2856 | 738 |
| gain | 4 | 1391 | 364 |
| offset_unequal | 4 | 1237 | 337 |
| active | 1, in the CI run (46 us) | 690 | 690 |
| frontend | 4 | 697 | 188 |
| powerdown | 4 | 272 | 77 |
| vref | 4 | 59 | 15 |
| stability | 4 | 34 | 12 |
| noise | 4 | 15 | 5 |
| ota_cm | 4 | 9 | 3 |
| ota, bias | 4 each | 3 each | 1 |

The chain bench (`make chain`) is not in this table, because a single run at
one corner takes about 3 hours of CPU time (13 s for each simulated microsecond, from the wake bench).
