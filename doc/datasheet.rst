Rancap datasheet
================

Rancap reads the tilt of a MEMS mirror from the difference of two sense
capacitors. Each stator electrode forms a 1 pF ± ΔC capacitor to the mirror
plate, and the bonded sensor die adds up to 10 pF of parasitic capacitance
to each input. The macro excites the plate, measures ΔC over ±250 fF with a
chopped, autozeroed switched-capacitor charge amplifier, and filters the
result to 200 Hz. It runs from a 3.3 V analog supply and a 1.2 V digital
supply on IHP SG13G2, and wakes from power-down on its own.

The front-end output is

   FEOUT = V_MID · 2 ΔC / C_A

differential, with C_A = 1 pF and V_MID = VEX / 2, so it gives 3.0 V/pF at
VEX = 3.0 V and ±0.75 V at full scale. The parasitic capacitance on the
inputs does not enter the gain, because the input nodes stay at virtual
ground. The filtered output OUT follows FEOUT through a first-order 200 Hz
low-pass filter of unity DC gain.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and the one ground
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - VEX
     - input
     - 3.0 V
     - excitation reference, sets the gain
   * - IBIAS
     - input
     - 10 µA into the pin
     - bias reference
   * - CLK
     - input
     - DVDD
     - 500 kHz sample clock, high is phase 1
   * - PD
     - input
     - DVDD
     - power-down, active high, asynchronous
   * - EXC
     - output
     - VSS to VMID
     - excitation to the mirror plate, at VMID in phase 1 and VSS in phase 2
   * - INP, INN
     - input
     - VMID
     - stator electrodes
   * - FEOUTP, FEOUTN
     - output
     - 0.82 to 2.33 V
     - demodulated front-end output, valid at the end of phase 2
   * - OUTP, OUTN
     - output
     - VMID ± 0.375 V
     - filtered output, driven in phase 2 and held on C3 in phase 1, so
       capacitive load only
   * - READY
     - output
     - DVDD
     - high when front-end samples are valid
   * - TRIM[7]
     - input
     - DVDD
     - trim sign, 0 subtracts a positive ΔC (INP side raised), 1 a negative one
   * - TRIM[6:0]
     - input
     - DVDD
     - trim magnitude, one unit a step, 0 to 127 units

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - AVDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - DVDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Ambient temperature
     - -40 °C
     - 27 °C
     - 85 °C
   * - VEX
     -
     - 3.0 V
     -
   * - IBIAS
     -
     - 10 µA
     -
   * - CLK frequency
     -
     - 500 kHz
     -
   * - Parasitic capacitance on INP, INN and EXC, each
     - 2 pF
     -
     - 10 pF
   * - Sensor capacitors
     -
     - 1 pF ± 250 fF
     -
   * - Load on FEOUTP, FEOUTN
     -
     -
     - 1 pF
   * - Load on OUTP, OUTN
     -
     -
     - 5 pF

Electrical characteristics
--------------------------

Every figure comes from a run of the project's sign-off benches, named in
the last column with the corner of the worst result. "Extracted cells"
means that the front-end core ota_fc and the capacitor cell fe_caps come
from their drawn layouts with their wiring capacitance and every other
block from its schematic with estimated wire loads, "extracted core" the
core ota_fc alone, and "model" the Python model. The corners are typical
(tt, 3.3 V, 27 °C), slow and cold (ss_cold, 3.0 V, -40 °C), slow and hot
(ss_hot, 3.0 V, 85 °C) and fast and hot (ff_hot, 3.6 V, 85 °C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Run and corner
   * - Front-end gain at 10 pF, typical
     - 2.94 to 3.06 V/pF
     - 2.973 V/pF
     - extracted cells, tt
   * - Front-end gain at 10 pF, every corner
     - 2.55 to 3.45 V/pF
     - 2.705 to 3.296 V/pF
     - extracted cells, ss_hot and ff_hot
   * - Gain change, 2 to 10 pF parasitic
     - at most 0.5 %
     - 0.0995 %
     - extracted cells, ff_hot
   * - INL over ±250 fF at FEOUT
     - at most 0.1 % FS
     - 0.0031 % FS
     - extracted cells, ss_hot
   * - INL of the charge the filter holds
     - at most 0.1 % FS
     - 0.0014 % FS
     - extracted cells, ss_hot
   * - Input noise, 0 to 200 Hz, 10 pF
     - at most 20 aF rms
     - 12.45 aF at tt, 14.05 aF
     - estimate from .noise of the extracted cells folded by the model,
       ss_hot
   * - Residual offset at FEOUT, |mean| + 3 sigma of 16 samples
     - at most 4 fF
     - 0.0016 fF
     - extracted cells, tt, mismatch
   * - Offset of OUT in each chop state, |mean| + 3 sigma
     - at most 4 fF
     - 0.454 fF
     - extracted cells, tt, mismatch
   * - Ripple of OUT between chop states
     - aim 25 aF
     - at most 6.87 aF
     - extracted cells, tt, mismatch
   * - Offset with 2 and 10 pF on the two inputs
     - within ±4 fF
     - 0.714 fF
     - extracted cells, tt
   * - Settling of FEOUT over the last 100 ns, 2 and 10 pF
     - at most 150 µV
     - 77.1 µV
     - extracted cells, ff_hot
   * - READY after PD falls
     - at most 40 µs
     - 24.7 µs
     - extracted cells, every corner
   * - First sample after READY against its settled value
     - at most 0.1 % FS
     - 0.0003 % FS
     - extracted cells, ss_hot
   * - Power-down current, both supplies, 3.6 V, 85 °C
     - at most 1 µA
     - 0.60 µA
     - extracted cells, ff_hot
   * - Active current
     - at most 280 µA
     - 210.4 µA
     - extracted cells, tt
   * - Front-end OTA gain, 10 pF
     - at least 66 dB
     - 79.2 dB
     - extracted core, ff_hot
   * - Front-end OTA gain-bandwidth
     - at least 15 MHz
     - 26.8 MHz
     - extracted core, ss_hot
   * - Differential and common-mode phase margin
     - at least 60° and 45°
     - 66.7° and 68.3°
     - extracted cells, ss_cold and ss_hot
   * - Model against transistors at five ΔC values
     - at most 0.2 % FS
     - 0.033 % FS
     - model against extracted cells, ff_hot
   * - Whole chain against a 200 Hz first-order response
     - at most 3 % FS
     - 1.142 % FS
     - extracted cells, ff_hot, step three samples later,
       ``make chain-corners`` outside CI

All rows except the whole chain are from the CI run of commit 859ac3e on
2026-12-24, with the zero-point trim at code 0.
The whole chain is from ``make chain-corners``: on the circuits of commit
70b7abd, before the preset, it met the row at every corner with the CLK
cable at 0.50 and 0.53 pF (tt 0.758, ss_cold 0.554, ss_hot 0.553 and
ff_hot 1.039 % FS) and with the step three samples later (tt 0.851,
ss_cold 0.680, ss_hot 0.680 and ff_hot 1.142 % FS), each run taking 126 to
162 CPU minutes; on the circuits of commit 0d95025, with the preset, the
base deck gave the same figures to the fourth digit (tt 0.7584, ss_cold
0.5538, ss_hot 0.5532, ff_hot 1.039 % FS), each run taking 127 to 134 CPU
minutes. The other two variants were not run again on the preset circuits.
On the circuits of commit 6c0f2a0, with the trim at code 0 and the
capacitor cell from its schematic, the base deck met the row again (tt
0.7581, ss_cold 0.5543, ss_hot 0.5536, ff_hot 1.037 % FS), each run taking
104 to 112 CPU minutes with four at a time. The chain with the drawn
capacitor cell has not been run.

Timing
------

CLK high is phase 1 and CLK low is phase 2. Inside the macro, the clock
generator makes two non-overlapping phases with a gap of 9 to 17 ns over
the four corners, and at least 7.6 ns at the crossings. In phase 1, EXC
rests at VMID, the reference capacitors' bottoms sit at VMID, the charge
amplifier is autozeroed and its feedback capacitors are reset. In phase 2, EXC falls to VSS, the reference
bottoms rise to VEX, and the sensor charge moves into C_A. FEOUT is valid at
the end of phase 2, and the filter takes it on an early copy of the phase-2
edge, 10 to 15 ns before the front end is released (8.2 ns at the
ss_cold_hv crossing).

The chopper swaps the inputs and outputs every eight samples (62.5 kHz).
Its edges fall 28 to 45 ns into phase 1 (23 ns at the ss_cold_hv
crossing), while the autozero holds the input nodes, so a sample is never
taken across a chop edge.

The sequencer counts rising CLK edges from the first one that sees PD low.
The times in the table follow from its counts, and the wake bench measured
READY 24.7 µs after PD fell at every corner.

.. list-table::
   :header-rows: 1

   * - Event after PD falls
     - CLK periods
     - Time at 500 kHz
   * - analog powered (PDA released)
     - 2 to 3
     - 4 to 6 µs
   * - autozero and filter reset released
     - 8 to 9
     - 16 to 18 µs
   * - READY rises
     - 12 to 13
     - 24 to 26 µs

The first front-end sample after READY is within 0.1 % of full scale of its
settled value. The filter needs several of its 0.8 ms time constants after
READY to settle.

Connecting the sensor
---------------------

Connect the mirror plate to EXC and the two stator electrodes to INP and
INN. Keep the parasitic capacitance of each of the three nets below 10 pF
and close to equal on INP and INN: an unequal parasitic of 2 against 10 pF
still leaves the offset within the ±4 fF limit, but equal loads give the
least. The sensor's base capacitance may lie between 0.9 and 1.1 pF, which
moves the output common mode of FEOUT (see the pin range) but not the gain.

Drive VEX from a low-impedance 3.0 V reference decoupled at the pin, because
it sets the gain, and feed IBIAS with 10 µA from a current source that
works with the pin at 1.67 to 2.02 V, its range over the corners and
crossings (bias bench). Hold PD high while the supplies ramp.
Read FEOUT and OUT at the end of phase 2, just before CLK rises.

Zero-point trim
---------------

The mirror's rest position seldom gives ΔC = 0, and an imbalance at rest
uses up part of the ±250 fF range. The trim subtracts it before the charge
amplifier, so it costs neither range nor linearity. Two arrays of 127 unit
MIM capacitors sit on INP and INN, on the sensor side of the input chopper,
in binary groups of 1 to 64 units. In phase 2 the selected groups on one pin
step from VMID to VEX with the C_R bottom plates and the same groups on the
other pin step from VMID to VSS with EXC. The differential charge is VEX
times the code's capacitance, which the front end reads as a sensor ΔC of
that capacitance, and the common-mode charge cancels. The unselected groups
rest at VMID. With TRIM[7] low the INP array steps up, which subtracts a
positive ΔC.

The unit is 1.3 µm square, 2.74 fF at typical in the kit's model. The MIM
corners move only its area term, so the unit is 2.49 fF at the low corner
(ff_hot) and 3.00 fF at the high one (ss_cold, ss_hot), and 127 units reach
316 to 381 fF. The drawn cell adds 0.336 fF of wiring to every unit, so
the drawn unit is 2.82 to 3.34 fF and full code 359 to 424 fF. The
trim equals a sensor ΔC only while VMID is VEX/2, so the VMID row below
holds that ratio.

TRIM is read through level shifters at all times. Set it in power-down or
between bursts, because a code change during a conversion moves charge
onto the inputs and disturbs the samples around it.

Find the code at the mirror's rest position from two reads and a linear
solve. The trim-search bench (``benches/trim_search.py``) does exactly
this against a sensor with 181 fF of rest imbalance:

1. Read FEOUT at code 0 (F0) and at code +64 (F64), at the end of phase 2
   and in the same chop state.
2. Take the step k = (F0 − F64) / 64 and the code m = round(F0 / k),
   clamped to ±127, with TRIM[7] set for a negative m.
3. Read FEOUT once more at m. The residual F(m) / k must stay within half a
   step.

For the best residual, average the reads of both chop states, because a
single state carries the front end's offset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Run and corner
   * - Range, input-referred, each sign
     - at least 250 fF
     - 359.2 to 423.6 fF
     - trim bench through the front end, ff_hot and ss_hot
   * - Largest step between neighbouring codes
     - at most 4 fF
     - 3.34 fF
     - trim_caps bench, ss_cold and ss_hot
   * - Smallest step (every step of the same sign)
     - above 0
     - 2.82 fF
     - trim_caps bench, ff_hot
   * - Largest step error under mismatch, 16 samples
     - at most 0.5 step
     - 0.112 step
     - trim_caps bench, tt, mismatch
   * - Residual after the trim search
     - at most 0.5 step
     - 0.298 step
     - trim_search bench, ss_cold
   * - Front-end gain change between code 0 and full code
     - at most 0.1 %
     - 0.0090 %
     - trim bench, ss_hot
   * - Phase-2 input common-mode step at full code
     - at most 0.5 mV
     - 0.276 mV
     - trim bench, tt (0.273 mV at code 0)
   * - Input noise at full code, 0 to 200 Hz, 10 pF
     - at most 20 aF rms
     - 14.05 aF
     - estimate from .noise folded by the model, ss_hot
   * - VMID against VEX/2
     - within ±0.5 %
     - −0.107 %
     - vref bench, ff_hot

These figures come from the CI run of commit 859ac3e, with the extracted
capacitor cell fe_caps, whose wiring adds 0.336 fF to every unit and so
raises the range by about 12 % over the schematic unit above. The trim
search found code 59 at tt, 54 at ss_cold and ss_hot and 64 at ff_hot for
the same 181 fF of rest imbalance. At full code of either sign, with the
extracted capacitor cell (circuits of commit c6fab2e) and the sensor
shifted by the corner's full-code trim (423 fF at ss_cold, 359 fF at
ff_hot) so that the net input spans ±250 fF, FEOUT stays within 0.877 to
1.836 V at ss_cold and 1.066 to 2.231 V at ff_hot for a sensor base of 0.9
and 1.1 pF, and the output common mode is the same as at code 0
(``headroom_trim`` bench, outside CI).

Model plots
-----------

The plots below come from the Python model, and the noise points from
``.noise`` of the front end. They were made at tt on 2026-12-23 by the
``model_records`` bench that ``make plots`` runs (``signoff sim
benches/long.toml model_records --corner tt``) on commit 0f29050 with the
drawn ota_fc, and were copied here from ``build/plots/tt``. Each plot names
its run in its title.

The input noise in 0 to 200 Hz against the parasitic capacitance on each
input is an estimate, because ngspice has no periodic noise analysis:
``.noise`` in the reset and the amplify phase, folded into the band by the
model. The dots are ``.noise`` of the front end with the extracted ota_fc at
each parasitic, and the line is the model, which scales the 10 pF result
with the noise gain of the input node. The model is within 3 % of the dots
from 5 to 20 pF and reads 15 % low at 0 pF, where the reset-phase noise
rises faster than the 1/C law that the model assumes.

.. list-table::
   :header-rows: 1

   * - Parasitic per input
     - .noise, folded
     - Model curve
   * - 0 pF
     - 10.33 aF
     - 8.81 aF
   * - 2 pF
     - 10.06 aF
     - 9.60 aF
   * - 5 pF
     - 10.80 aF
     - 10.69 aF
   * - 10 pF
     - 12.29 aF
     - 12.29 aF
   * - 20 pF
     - 15.25 aF
     - 14.98 aF

.. image:: model_resolution.png
   :width: 60 %

The filter's magnitude, phase and step response follow from its capacitors
at the MIM corner of the run. Each chop state's last front-end sample is
held on a branch pair and dumped in the first phase 2 of the next state, so
OUT follows FEOUT one update (8 µs) later.

.. image:: model_filter.png
   :width: 60 %

The whole chain's records give the filter's response on transistors at each
corner. ``benches/chain_post.py`` fits the recurrence y[n+1] = p y[n] + w x[n]
to OUT at every filter update of the record, and turns p into a corner
frequency and w / (1 - p) into a DC gain. The figures below come from
``VARIANTS=chain make chain-corners`` on the circuits of commit 6c0f2a0
(trim at code 0, the capacitor cell from its schematic), with a 250 fF step
at 40.3 µs and 800 µs of record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fitted corner frequency
     - Fitted DC gain
     - Error against 200 Hz, % FS
   * - tt
     - 202.6 Hz
     - 0.9916
     - 0.758
   * - ss_cold
     - 202.3 Hz
     - 0.9930
     - 0.554
   * - ss_hot
     - 202.2 Hz
     - 0.9933
     - 0.554
   * - ff_hot
     - 203.1 Hz
     - 0.9897
     - 1.037

The drawn capacitors put the recurrence's pole at 201.1 Hz. Besides the
pole, three things shape the response. The filter updates once per chop
state (125 kHz) and holds OUT for four samples in between, so OUT follows
the 200 Hz reference as a staircase. A step reaches OUT three or four
samples after FEOUT, depending on where it falls in its chop state (6 µs
after the step in these runs). OUT also ends 0.7 to 1 % below FEOUT, which
the fit reads as a DC gain below one. A faster pole with a lower gain fits
the records about as well as the drawn pole with a gain deficit, so the two
fitted figures are not separable to better than a few tenths of a percent.
The ``filter_gain`` bench, which holds the damping at its drawn ratio,
gives 0.9985 to 0.9998. The error against the ideal 200 Hz response is
largest at the end of each record, where that deficit has built up.

The spectrum of FEOUT and OUT for a mirror tilting by 200 fF at 37 Hz
carries the sampled noise and one sigma of two steps between the chop
states. The mismatch of the C_R pair steps FEOUT by 1.64 mV, and the
mismatch of the filter's two branch pairs turns the 3.0 mV by which the
FEOUT common mode sits off VMID into a step of 4.6 µV at the filter input.
The filter passes a step between chop states with (C1/C3) / (2 - C1/C3),
0.0051, so OUT steps by 2.78 aF at one sigma, the line marked at 62.5 kHz.
Three sigma gives 8.3 aF, against at most 6.87 aF in the 16 mismatch
samples of the offset bench (CI run of commit 859ac3e). The
autozero leaves the offset of the filter OTA on OUT divided by the OTA gain
(-73.7 dB, 0.07 aF per mV) and alike in both chop states, so it adds no
line. The offset of OUT under mismatch is not in the model, and the offset
bench gives 0.454 fF for it (same run).

.. image:: model_mirror_spectrum.png
   :width: 60 %

Layout
------

The front-end OTA core ota_fc is drawn on the kit's PCells, 78.4 by
139.9 µm. Its input pair is interleaved over two rows (abababa over
bababab), so each device has four units in one row and three in the other.
The two centroids coincide along the rows and lie a seventh of the row pitch
apart across them. The sinks, loads and cascodes are interdigitated with
dummies, and guard rings surround each region.

.. image:: ota_fc_layout.png
   :width: 40 %

The front-end capacitor cell fe_caps is drawn on the kit's MIM PCells,
194.8 by 130.8 µm. C_A and C_R are four 250 fF units each in a 4 by 4
common-centroid array (each capacitor once in every row and column) inside
a ring of dummies. The two trim arrays sit beside it, mirrored, with their
groups placed in pairs through each array's centre, and every unit has the
same metal round it, so that every group gains the same wiring per unit.
The layout script stops if the centroids of any paired groups differ by
more than 5 nm. The extracted coupling from an input plate to the other
side's feedback plate is 62.6 aF (at most 100 aF, ``signoff/fe_caps.toml``).

.. image:: fe_caps_layout.png
   :width: 60 %

Limitations
-----------

The whole chain takes 104 to 162 minutes of one thread per corner, so it is
simulated outside CI, and it has not been run with the drawn capacitor
cell.

The noise figures are estimates from .noise in each phase, folded by the
model, because ngspice has no periodic noise analysis. The noise misses the
8 aF stretch aim at every corner.

The model does not hold the offset of OUT under mismatch. The offset bench
measures it (0.454 fF at tt, 16 samples, CI run of commit 859ac3e).
