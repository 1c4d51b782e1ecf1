Design review
=============

The architecture of Rancap was reviewed before design work against the
specification and the locked rows. The table keeps each finding, its
severity, the fix, and the bench or run that covers it. Findings R1 to R10
come from the first review of the plan, and S1 and S2 from a second reading
of it. Both reviews worked by hand calculation, and no simulation was run
for them. W1 to W6 come from a review of the waveforms of the first cut at
the typical corner. C1 to C3 come from a review of the macro at the
specification's end, which read its netlists and documents, ran it from a
clean clone and ran the whole chain at three corners. N4 and N5 come from a
review of the plan's next steps by hand calculation, with no simulation, and
N1 to N3 concern the zero-point trim. L1 to L5 come from a review of the
lean clock path, which ran the macro from a clean clone and read a wake run
from its waveforms, and P1, P3 and P4 from a review of the plans for the
trim, the drawn front end and the self-test by hand calculation. P2 and P5
and L4 concern the self-test, the drawn switches and the wake, which are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Common-mode charge from C_R and the sensor moved the input nodes, so
       the gain depended on the parasitic (1.1 % between 2 and 10 pF at
       MIM x1.1).
     - critical
     - The front-end CMFB senses the mean of the two input nodes, so the
       common-mode charge goes into C_A as an output common-mode shift.
     - ``gain`` bench prints the phase-2 input common-mode step at 2 and
       10 pF (``input_cm_step_*_mv``); the run with the sensor base at 0.9
       and 1.1 pF is in the design notes.
   * - R2
     - The same charge became offset with unequal pin parasitics (38 fF at
       2 pF and 10 pF).
     - major
     - Fixed with R1. Unequal parasitics are a project row.
     - ``offset_unequal`` bench, row ``offset_unequal_parasitic``, both
       orders at every corner.
   * - R3
     - VMID as a bare divider node sagged under the net excitation charge.
     - major
     - A buffer with MIM decoupling drives VMID.
     - ``frontend`` and ``wake`` benches print VMID at the end of phase 2.
   * - R4
     - The CMFB and VMID were frozen during the wake wait, so the first
       sample after READY was not settled.
     - major
     - Phase 1 and phase 2 run from the release of PDA. AZ holds only the
       autozero and C_A reset switches.
     - ``wake`` bench prints the output common-mode error of the first
       sample and the row ``wake_sample_error``.
   * - R5
     - The output swing target lay below full scale at the low MIM corner.
     - minor
     - The OTA is held to 70 dB at +/-0.45 V per output at 3.0 V.
     - ``ota`` bench at every corner; the crossing run at slow, cold and
       3.0 V comes with the corner work.
   * - R6
     - alterparam cannot make a capacitance step inside one transient.
     - minor
     - The sensor model switches a bench capacitor pair during phase 1.
     - ``chain`` bench.
   * - R7
     - A configuration of kind models runs no DRC or LVS, so the drawn core
       would go unchecked.
     - critical
     - The drawn core gets a configuration of kind analog of its own.
     - ``signoff/ota_fc.toml``: the kit's DRC, LVS, capacitance extraction
       and the core's own gain row, with a planted layout fault.
   * - R8
     - A 2 ms whole-chain run at every corner threatened the CI time.
     - major
     - The chain row runs over one filter time constant, and a tighter
       front-end row holds the typical corner.
     - The README records the CPU time of each bench from a whole CI run.
   * - R9
     - The model had no term for the MIM corner or the excitation step.
     - major
     - The model takes C_A, C_R, C1 to C3 and the measured VEX - VMID step
       at each corner.
     - ``model`` bench, row ``model_agreement`` at every corner.
   * - R10
     - The power-down row left out the sequencer's DVDD current.
     - major
     - The powerdown and active benches simulate the synthesised sequencer
       on the kit's standard-cell transistors.
     - ``powerdown`` bench prints ``dvdd_current_ua`` on its own.
   * - S1
     - The chopped filter OTA puts its offset on OUT as a 62.5 kHz square
       wave (about ±1 fF for 3 mV of offset), and no row reads OUT under
       mismatch.
     - major
     - The filter OTA is autozeroed in phase 1 instead of chopped, and the
       filter reset holds OUT, the OTA outputs and the common mode at their
       settled levels, so no filter node passes a rail at start-up.
     - ``offset`` bench, rows ``filter_offset_a``, ``filter_offset_b`` and
       the stretch row ``filter_ripple`` (16 mismatch samples at tt), the
       ``filter_gain`` bench outside CI, and the filter's autozero and
       integrating loops in ``stability``.
   * - S2
     - The mirror plate's parasitic on EXC was neither specified nor
       simulated, and 5 pF of it would move VMID by about 37 mV in phase 2.
     - major
     - The pin table limits EXC to 10 pF besides the sensor, the sensor
       model carries it, and the VMID buffer sinks the net 15 pC of each
       phase 2 into 44 pF of MIM decoupling with a class-AB output.
     - Every front-end and macro bench runs with 10 pF on EXC; the ``vref``
       bench holds VMID within 2 mV at the end of phase 2 with 12 pF on EXC
       (row ``vmid_settling``).
   * - W1
     - Phase-2 settling was limited by the output common-mode loop. EXC
       dumped about 15 pC into VMID at each phase-2 start, VMID rose 220 mV,
       and the sample was 0.03 % FS short and still moved 180 uV in its last
       100 ns.
     - major
     - EXC rests at VMID in phase 1 and falls to VSS in phase 2, and the C_R
       bottoms swing from VMID to VEX through tg_small switches, so both
       ends of phase 2 sit on a supply and the VMID kick falls in the
       autozero. A common-mode amplifier in the input common-mode loop
       settles the charge that C_R leaves at the MIM corners (design notes,
       front-end settling at ff_hot).
     - ``gain`` bench, row ``frontend_settling`` (at most 150 uV, 0.01 %
       FS, at 2 and 10 pF, every corner).
   * - W2
     - The filter sampled FEOUT on the edge that released it, so the held
       charge was 2.5 mV off FEOUT at full scale (INL 0.06 % FS).
     - major
     - Bottom-plate sampling: the reference-side switch of each filter
       branch opens on pa2e or pb2e, 8 to 15 ns before pa2, pb2 and pamp.
     - ``inl`` bench, rows ``filter_inl`` and ``filter_inl_stretch`` on the
       held charge, and row ``filter_early_lead`` (``clock`` bench).
   * - W3
     - The chop edges fell 0.6 ns after phase 1 started, together with EXC,
       the C_R bottoms and the autozero, and cut off one NMOS cascode for
       100 ns.
     - minor
     - The chop state passes a delay of five MIM-loaded 4 um stages behind
       the latch, so the chop edges fall 28 to 45 ns after phase 1 rises
       over the corners.
     - ``clock`` bench, row ``chop_edge_delay``, at every corner and in the
       crossing runs (23 ns at ss_cold_hv). One run at ss_cold (schematic
       core, +250 fF, 10 pF) is in the design notes: the input nodes stay
       above 1.40 V through the chop edge, and the samples before and after
       it agree to 10 uV.
   * - W4
     - The front-end benches read their samples while the input common
       mode still converged from start-up.
     - minor
     - The benches start from the supply ramp with PDA high and release the
       autozero at 4 us. Since the common-mode preset of the front end
       (design notes) the input common mode starts a few mV from its
       settled level when the autozero is released, and they read from
       7.97 us on.
     - ``frontend`` bench prints ``sample_drift_uv`` between two samples of
       the same chop state.
   * - W5
     - VMID rose 220 mV at every phase-2 start from the EXC charge and
       served as four references (EXC, the C_R bottoms, the C_A reset and
       the filter).
     - note
     - With the W1 change VMID takes its kick at the start of phase 1, from
       EXC and the C_R bottoms returning to it, and is within 0.07 mV of its
       settled level at the end of both phases. It stays one node, because
       the C_A reset and the filter reference need it only at the ends of
       the phases.
     - ``vref`` bench, row ``vmid_settling`` (end of phase 1 and phase 2).
   * - W6
     - At ss_cold the output common mode of the front-end OTA sat 133 mV
       below VMID, so the FEOUT range was wider than the pin table gave.
     - minor
     - No design change. The pin table gives the measured FEOUT range,
       0.82 to 2.33 V over -300 to +300 fF with the sensor base at 0.9 and
       1.1 pF at both MIM corners.
     - ``headroom`` bench (``benches/long.toml``, outside CI) at ss_cold and
       ff_hot, each with 0.9 and 1.1 pF, results in the design notes.
   * - C1
     - The whole chain stopped by chance off tt: "timestep too small" at
       29.0 us at ss_cold and at 20.0 us at ss_hot (reltol 1e-4), and at
       322 us at ss_hot (reltol 8e-5).
     - critical
     - The stops at 20.0 and 29.0 us were run again with every node saved.
       Both fell while an edge ran down a phase delay of five 4 um stages
       whose last output, loaded by a minimum inverter, stood 0.31 to 0.32
       V above AVDD (design notes, whole-chain stops with the former
       generator). The present generator has no such stage and fewer edges
       in series, and the chain runs at the reltol 8e-5 of the other macro
       benches, with KLU.
     - ``make chain-corners`` on the circuits of 70b7abd: the base deck and
       ``chain_cable`` finished and met chain_function at tt, ss_cold,
       ss_hot and ff_hot (0.55 to 1.04 % FS, design notes, whole chain at
       every corner). ``make chain-corners`` of 0186ca0 (the same circuits
       and benches): ``chain_late`` finished and met the row at the four
       corners (0.68 to 1.14 % FS). After the common-mode preset of the
       front end, the base deck met it again at the four corners on the
       circuits of 0d95025 with the same figures. Closed.
   * - C2
     - The clock path set the time-point rate of the whole macro: the clock
       bench alone took 532 accepted points per us, and each CLK edge passed
       about 25 transitions in series.
     - major
     - A clock generator counted in serial transitions: 14 at a CLK rise and
       15 at a CLK fall from the level-shifter input (26 to the last chop
       line), 140 MOS instances against 206.
     - Side-by-side clock and wake benches at tt, old against new, in the
       design notes (clock generator counted in serial transitions): the
       clock bench from 6.30 to 3.82 CPU-s per simulated us, the wake bench
       from 11.93 to 8.62, commit d791d85 against a504f2f.
   * - C3
     - Two layout builds on one machine failed: the kit's PCell library
       writes its preprocessed modules into the shared temp folder under
       fixed names and deletes them.
     - minor
     - ``make layout`` and ``make layout-picture`` run KLayout with a temp
       folder of their own and remove it afterwards.
     - Two clones ran ``make layout`` at the same time and both drew and
       extracted the core (commit a43556a). Over 75 builds, three at a time,
       the former recipe failed 3 and the present one none.
   * - N4
     - Twelve serial transitions cannot hold the clock rows: the early lead
       and the gap are two delays in series, and at ss_cold_hv each 5 ns
       delay needs about three 4 um stages.
     - major
     - The count was taken from the rows: at most 17 serial transitions at
       a phase edge, three 4 um stages a delay, the chop edge budgeted on
       its own, no single slow stage.
     - Transition table and the clock rows at the four corners and the four
       crossings in the design notes (clock bench, commit d791d85): gap at
       least 7.65 ns, early lead at least 8.20 ns and chop edge at least
       23.26 ns, all at ss_cold_hv, against 5, 5 and 15 ns.
   * - N5
     - The CPU aim and the CI budget do not close: a static device costs as
       much per iteration as a switching one, and the chain at four corners
       would need about 270 CPU minutes by itself.
     - major
     - The cost is written as accepted points per us times iterations per
       point times time per iteration, and the present generator was
       measured on the clock bench first. The chain stays a make target
       with its row pending, because its measured rate does not fit the
       budget.
     - Side-by-side table in the design notes (clock generator counted in
       serial transitions); bench times of the CI run of 4c441ca in the
       README (205 CPU minutes on this machine, within the budget once the
       common-mode preset let the front-end benches read 6 us earlier; 269
       in the run of f409c2d before it); the chain's rate from ``make
       chain-corners``. With the trim and the drawn fe_caps, the CI run of
       859ac3e took 96 CPU minutes on a faster machine, and roughly 230 to
       290 are projected for the machine of 4c441ca (design notes, bench
       cost in CI).
   * - N1
     - A trim array on one pin is worth half its capacitance, so the range
       falls to ±126 fF.
     - critical
     - One array on each pin. The selected groups on one pin follow the
       C_R bottom plate (VMID to VEX) and those on the other follow EXC
       (VMID to VSS), and the sign swaps them.
     - ``trim`` bench: range through the front end 359.2 to 423.6 fF at
       the four corners against the sensor's own step, with the extracted
       fe_caps in the CI run of 859ac3e (design notes, trim figures).
   * - N2
     - A one-sided trim adds 208 fC of common-mode charge per input at
       full code and pushes FEOUT below its verified range.
     - major
     - The balanced arrays of N1 carry no common-mode charge.
     - ``trim`` bench: the phase-2 input common-mode step at full code
       lies within 15 µV of the one at code 0 at every corner, at most
       0.276 mV (CI run of 859ac3e);
       ``headroom_trim`` at ss_cold and ff_hot, with the extracted fe_caps
       and the corner's full-code shift, keeps FEOUT within 0.877 to
       2.231 V at full code of either sign (design notes, trim figures).
   * - N3
     - Six magnitude bits of 4 fF miss 250 fF at the low MIM corner.
     - major
     - Seven magnitude bits, and a 1.3 µm unit chosen with the area and
       perimeter terms of the kit's MIM model.
     - ``trim_caps`` bench on the drawn fe_caps at the four corners, and
       the ``trim`` bench at ff_hot and ss_cold.
   * - L1
     - The offset bench's filter figure seemed to depend on the
       transient's end time.
     - minor
     - The end time changes nothing: ngspice caps the step at tstep in
       every bench. The figure depends on its first read, 1.45 µs after
       the filter reset, and is good to about 0.2 fF. No bench was
       changed, for the CI budget.
     - The offset deck to 24 and 48 µs at tt, two mismatch samples: the
       same time points and figures to the last digit (design notes,
       offset bench and its end time).
   * - L2
     - chain_late read about 0.1 % FS more than the base deck, untraced.
     - minor
     - Derived from the filter recurrence: the filter updates once per
       chop state, and the later step puts the last read one read further
       up the reference.
     - ``python -m rancap_model.chain_step``: predicted differences 0.092,
       0.127, 0.127 and 0.102 % FS against 0.092, 0.127, 0.127 and
       0.103 measured (design notes, whole chain against the 200 Hz
       reference).
   * - L3
     - The same commit took 111 and 205 CPU minutes on two machines.
     - minor
     - Each new bench is budgeted in CPU seconds before it lands, and the
       README's bench table carries the clock bench's CPU time as the
       machine's speed.
     - Bench table of the CI run of 859ac3e in the README, with the clock
       bench at 47 s against 143 s in the CI run of 4c441ca.
   * - L5
     - The zero-point trim was not in signoff/pending.
     - major
     - It was listed as zero_point_trim while it was built and removed
       once its rows were met.
     - CI's print of signoff/pending.
   * - P1
     - The trim's simulation cost is paid with a saving already spent.
     - major
     - Each trim bench was budgeted before it landed. The group weights,
       step, range and mismatch come from an AC bench of fe_caps and its
       switches, the full-code step from one transient per corner, and the
       search from two transients.
     - Front-end bench at tt with and without the trim, 82.45 and
       106.44 s side by side; bench times of the CI run in the README.
   * - P3
     - The trim equals a sensor ΔC only while VMID is VEX/2.
     - major
     - A row on VMID against VEX/2 at every corner, and a planted fault
       with one divider leg 6 % long.
     - ``vref`` bench, row ``vmid_vex_ratio`` (-0.107 % worst, ff_hot);
       fault ``vref_divider_leg_long`` caught by ``frontend_typical``.
   * - P4
     - The command benches and hand-built decks read capacitors by
       instance name and would not see the drawn cells.
     - major
     - The model and noise benches read C_A, C_R, the trim weights and
       the sense capacitors by port from the cells in the sign-off
       netlist, and the ota, ota_cm, stability, model_ota and
       model_excitation decks place fe_caps.
     - Model and noise at tt and ff_hot with the extracted fe_caps,
       printing ``c_a_cell_pf`` (1.0054 and 0.9063 pF).
   * - ota_fc pair
     - The ota_fc input pair is laid out as abababa over bababab, so its
       centroids lie a seventh of the row pitch apart across the rows,
       while the README and datasheet called it common centroid.
     - minor
     - Described as drawn: interleaved over two rows, centroids coincident
       along the rows and a seventh of the row pitch apart across them.
       The drawing was not changed, because the extracted rows already
       hold and extraction sees no gradient.
     - README, datasheet and the comment of ``scripts/layout_ota_fc.py``.
