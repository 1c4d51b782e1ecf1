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

RESULTS_TABLE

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
corner of the locked limits, which takes most of an hour on 8 cores. While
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

CPU_TABLE
