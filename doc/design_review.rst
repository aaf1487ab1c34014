=====================================
Receiver design review and its checks
=====================================

1. Findings
===========

The plan was read against the specification before any circuit was drawn, and
each finding below was shown with a failing case worked by hand. The table
gives each finding, its fix in the design and the run that covers it now.
Runs named ``signoff`` are rows of ``signoff/receiver.toml`` that every
``signoff run`` judges at the corners given there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The search started while NB and PB were still charging, so the MSB
       decision saw about 1.4 uA of DAC current and the code ended at 48 to
       60.
     - serious
     - The bias lines settle well inside a wait of 16 cycles, counted by
       offset_cal after rst_n.
     - ``eye`` prints ``dac_msb_share`` (a monitor DAC at code 32 on a copy
       of PB) and ``final_code`` at every corner, from a power-up. The row
       ``dac_msb_share_eye`` holds the share at 0.995 or more. The offset
       bench starts from a settled operating point, so it no longer prints
       the share (finding F8).
   * - R2
     - The bridges' 1 ns default delays and a slow DAC left the LSB decisions
       on unsettled current within a 5 ns half period.
     - serious
     - Bridges get 10 ps delays and 50 ps edges. Each trial now lasts two
       cycles (finding S1), so the chain has 13.5 ns from the code change to
       the decision that counts.
     - ``dac_step`` times codes 31 to 32 and 0 to 1 into the real TIA's
       dummy input, rows ``dac_settle_31_32`` and ``dac_settle_0_1``.
       ``offset`` prints ``la_settle_lsb``, the LA output at
       each counted decision against 4 ns later, row ``la_settle``.
   * - R3
     - Gain falls about 7 dB from tt to ff_hot, which put 94 dBOhm at tt
       below the limit at ff_hot.
     - serious
     - The transimpedance target at tt is 96 dBOhm.
     - ``ac`` at all five corners in every ``signoff run``.
   * - R4
     - Negative Miller cancellation is largest at ss_cold and 25% larger
       again with fast transistors and high MIM at -40 C. A C_N sized at
       ff_cold gives a right-half-plane pole there.
     - serious
     - C_N keeps the net X capacitance at 30% or more of the device
       capacitance in that case. C_N is now 1.5 um square, set by the loop's
       return difference (finding F7).
     - ``la_loop`` and ``ac`` at ss_cold in every ``signoff run``, and
       ``la_loop`` at the ff_highrc_cold crossing (doc/crossed_corners.md).
       ``make cn-sweep`` scales C_N from 0.8 to 1.25 at ss_cold and ff_cold,
       with its result in doc/cn_sweep.md.
   * - R5
     - A loop probe inside the drawn LA could only reach the schematic.
     - serious
     - ch_stage is the drawn leaf, with X and G as labelled pins that
       limiting_amp straps.
     - ``la_loop`` breaks each stage at its X and G pins, so it reaches the
       extracted stage unchanged. ch_stage is drawn and extracted, and
       ``la_loop`` runs on its extraction in every ``signoff run``.
   * - R6
     - At ss_cold with L = 0.5 um the booster load was left 0 to 0.2 V.
     - moderate
     - Booster and M1 at L of 0.18 um or less, M1 with its body on its
       source, its well junction counted at IN.
     - ``rgc_loop`` prints V(IN), V(LG) and the booster load's V_DS of each
       half at every corner.
   * - R7
     - The comparator's and the buffer's offsets stay after the search, on
       top of a one-sided rounding.
     - moderate
     - A 0.125 uA source switched by DONE centres the rounding. Comparator and
       buffer offsets are held under 3 mV and 2 mV sigma.
     - The ``offset`` row over 8 samples at five corners, and ``make
       offset-worst`` with 50 samples at ff_hot and ss_cold, recorded in
       doc/offset_worst.md. Rows ``comparator_offset`` and
       ``buffer_offset`` hold the two sigmas over 30 samples at tt.
   * - R8
     - A mostly negative signed residual fails a lone maximum.
     - moderate
     - ``offset_ua`` is printed as a magnitude, the signed value as
       ``offset_signed_ua``.
     - tools/offset.py measures the offset from the ramp record, and
       tests/test_offset.py gives it known residuals of each sign and checks
       that both print the same magnitude.
   * - R9
     - The planned ceilings summed to about 180 CPU minutes.
     - moderate
     - The offset bench starts from the operating point at full supply and
       ramps 1.5 uA each way.
     - The whole ``signoff run`` time is recorded in README.md.

2. Second reading
=================

A second reading of the plan gave three more cases. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Routed logic at the slow corner moves CODE about 1.5 ns after the
       clock, which leaves the DAC and the chain too little of the 5 ns
       before the falling edge, and no row sees it.
     - serious
     - offset_cal gives each trial two cycles and discards the first
       decision. The eye and offset benches give d_cosim an output delay of
       1.5 ns, an estimate of the routed logic at the slow corner. The
       logic flow holds CODE's clock-to-output delay under that figure at
       the slow corner, with reset flip-flops only and no output buffers.
     - ``dac_msb_share``, ``final_code`` and ``la_settle_lsb`` in the eye
       and offset benches. An offset run at ss_hot with one-cycle trials
       and the 1.5 ns delay (schematic, no mismatch) gave 0.049 LSB of LA
       settling error and the same code, because the DAC settles faster
       than the plan budgets. With two-cycle trials the error is 0.023 LSB
       or less at every corner over 8 samples (row ``la_settle``). Row
       ``code_clock_to_output`` of the routed flow: 1.45 ns at the slow
       Liberty corner with a 5% derate (``signoff sim`` of logic_flow).
   * - S2
     - Only ch_stage is drawn, so the straps and interstage wiring of the LA
       are never checked by DRC or LVS and stay estimates in every extracted
       row.
     - serious
     - The layout, when drawn, holds the whole limiting_amp with both stages,
       straps and interstage wiring, with its own DRC and LVS, and its
       extraction goes into the chain. ch_stage stays a separately extracted
       cell for la_loop.
     - limiting_amp is drawn with both stages, the straps and the
       interstage wiring, and passes DRC and LVS in signoff/limiting_amp.toml.
       Its extraction is the LA in every chain row of
       signoff/receiver.toml. The fault ``layout_strap_break`` leaves one
       strap out and is caught by LVS.
   * - S3
     - A helper follower between the IBIAS pin and NB puts the pin two V_GS
       up, about 1.7 V at ss_cold, where a real 20 uA source from VDD
       collapses. An ideal bench source hides it.
     - serious
     - IBIAS goes straight into an NMOS diode, so the pin sits one V_GS up
       (0.75 V at ss_cold). The pin must stay at least 450 mV below VDD.
     - Rows ``ibias_headroom_*`` on the ac, noise, eye, offset and
       bias_settle benches fail when V(IBIAS) comes within 450 mV of VDD.
       Rows ``bias_nb_settle`` and ``bias_pb_settle`` hold both lines
       settled before the first trial, 195 ns after the supply starts to
       rise (rst_n at 40 ns and the 16-cycle wait).

3. Review of the first cut
==========================

The first whole receiver was read as netlists, benches and waveforms, and the
suspect cases were simulated one bench at one corner on the schematic. The
cases below were met by no row. Each repair comes with the row or run that
shows it at every corner, and the crossed corners of doc/crossed_corners.md.
The figures in the table are from single benches on the schematic, and the
sign-off run of README.md gives the same rows with the LA extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - IBIAS arriving 500 ns after VDD: the power-up kick stayed on and the
       PB follower fought it, 1.32 mA at tt and 2.1 mA at ff_cold until
       IBIAS came.
     - serious
     - A poly resistor discharges the kick's gate, so the kick ends by itself
       in about 130 ns whether IBIAS has come or not.
     - ``bias_startup`` with IBIAS late and absent, rows
       ``bias_wait_current``, ``bias_absent_current``,
       ``bias_absent_current_end``, ``bias_late_nb_settle``,
       ``bias_late_pb_settle`` and ``bias_late_ibias_headroom``. PB after a
       late IBIAS misses 195 ns at ss_cold and ff_hot and is on
       signoff/pending.
   * - F2
     - The PB replica loop had no stability bench. A probe at the follower
       gate was reported at 24.7 deg at ss_cold.
     - serious
     - That figure did not reproduce. A Tian probe at the follower gate in
       the receiver gives 52.6 to 64.1 deg, and splitting the long unit gates
       into 5 or 10 segments raises it, so the lumped model is the
       pessimistic case. No change was needed.
     - ``pb_loop`` (row ``pb_phase_margin``, 45 deg) and ``pb_step`` (rows
       ``pb_step_overshoot`` and ``pb_xstep_overshoot``) at every corner.
   * - F3
     - DAC DNL at the 31 to 32 carry reached -0.309 LSB at 3 sigma at
       ss_cold, where the row ran at tt only.
     - serious
     - The two high bits switch three segments of 16 units, so the carry at
       31 to 32 swaps 15 units for 16 instead of 31 for 32. The unit size is
       kept, because it is tied to the PB reference units and the PB
       settling. Resizing was tried and is recorded in
       doc/notes/dac-dnl-carry.md.
     - ``dac_dnl`` at every corner, 30 samples, from operating points into
       the real TIA dummy input.
   * - F4
     - The TIA's 1.128 V output at ss_hot left the LA's first tail at V_DS
       0.200 V against V_DSAT 0.213 V, while la_ac drove 1.35 V.
     - serious
     - R_D is 2.97 kOhm, so the TIA's output sits about 100 mV higher. A
       low-VT input pair was tried and dropped for its mismatch.
     - Row ``la_tail_margin`` on ``ac`` (50 mV above V_DSAT for each tail
       in the chain). ``la_ac`` takes its common mode from the TIA.
   * - F5
     - The buffer outputs fell to 0.08 V on low bits at ss, under the sinks'
       V_DSAT.
     - serious
     - Low-VT followers and 0.6 mA sinks. The followers are now 100 um,
       because the sinks became single 1 um fingers that track the NB
       diode and spread more (doc/notes/buffer-sink-single-fingers.md).
     - Row ``buffer_sink_saturation`` on the eye record.
   * - F6
     - rgc_loop used a kit MIM photodiode and no wire loads. With the fixed
       photodiode and the receiver's wire loads tt gave 50.4 deg, and 52 deg
       once the LA was changed.
     - moderate
     - The bench is the receiver's netlist with the straps opened. RB is
       3.1 kOhm for 56.5 deg or more at every corner and crossing.
     - ``rgc_loop`` at every corner.
   * - F7
     - The Cherry-Hooper loops print 180 deg because they never reach 0 dB.
       Their least |1 + T| was 0.56 at ss_cold with C_N at 3 um square.
     - moderate
     - C_N is 1.5 um square. la_loop also probes each stage's common-mode
       loop.
     - Rows ``la_return_difference`` and ``la_cm_return_difference`` (at
       least 0.765) and ``la_cm_phase_margin``, with the phase at the peak
       printed.
   * - F8
     - Noise was integrated to 473 MHz, bandwidth taken at the last -3 dB
       crossing, the untrimmed offset used the nominal LSB, and
       ``dac_msb_share_offset`` was 1 by construction.
     - minor
     - Noise on a linear grid to exactly 500 MHz. The first crossing is
       taken, and a response that climbs back above the level prints zero
       bandwidth. The untrimmed offset uses the monitor DAC's step. The
       offset bench no longer prints the share.
     - The benches themselves, and tests/test_offset.py for the measured
       step.
   * - F9
     - Power-up with 7 uA of light charged IN above VDD before the sink line
       was up, and the eye bench stopped at ss_cold.
     - serious
     - A start-up hold in each TIA half sinks IN until the sink line is up.
     - ``tia_startup`` with IBIAS on time and 300 ns late (rows
       ``tia_in_recover`` and ``tia_in_settle``), and the eye bench at
       every corner and crossing.

4. Review of the built specification
====================================

The receiver was read as netlists and benches once every locked row was met
with the limiting amplifier drawn and extracted, and cases that no bench ran
were simulated (supply ripple, other light levels, drift after the search).
The cases below were met by no row. Each repair comes with the row or test
that shows it, at every corner unless its reason says otherwise. Figures are
from single benches (``signoff sim``) on the schematic blocks with the LA
extracted, unless the entry names the sign-off run of README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The buffer followers were nfet_01v8_lvt, outside the specification's
       devices. With nfet_01v8 at the same 100 um, ss_hot kept 37 mV of
       sink margin.
     - serious
     - nfet_01v8 followers of 160 um and four sink rows (0.4 mA) a side:
       91 mV of sink margin at ss_hot (doc/notes/buffer-follower-devices.md),
       and 60 mV in the sign-off run of README.md once the TIA's gain was
       raised, with gain 0.84 or more and 4.0 GHz or more.
     - Rows ``buffer_sink_saturation`` (eye), ``buffer_gain``,
       ``buffer_bandwidth``, ``buffer_current`` and ``buffer_offset``.
   * - G2
     - The untrimmed offset on the extraction had a sigma of 2.72 to 3.56
       uA, so its 3 sigma passed the DAC's 7 uA below code 28, and the LA's
       offset was taken over a gain linearised at zero input.
     - serious
     - Switching the mismatch of one device group on at a time
       (benches/offset_groups.py on the operating-point bench offset_chain,
       40 samples at tt) put three quarters of the variance in the LA's
       first input pair, whose area the 25 fF input capacitance row holds.
       The TIA's R_D went from 3.04 to 4.42 kOhm at a current lower by the
       same factor, so everything after the TIA weighs 1.46 times less at
       the input: sigma 1.16 to 1.49 uA over 8 samples a corner
       (doc/notes/la-offset-on-the-extraction.md). la_offset nulls the
       LA's output: 6.46 mV sigma against 8.06 mV linearised.
     - Row ``offset_untrimmed_3sigma`` (at most 7 uA, 8 samples at every
       corner) and ``make offset-worst`` (doc/offset_worst.md).
       benches/la_offset.sp nulls the LA's output.
   * - G3
     - Magic writes the LA's poly resistors as the kit's fixed-width models,
       which were reported silent in .noise.
     - serious
     - On this kit's combined models the fixed-width resistors are
       subcircuits around the generic model and do make noise (a .noise run
       gave the same density for res_high_po_1p41 and the generic model of
       the same w and l). The merge still writes the generic model with the
       same w and l, so the simulated extraction does not depend on that.
     - tests/test_merge_fingers.py for the rewrite. The noise bench prints
       each poly resistor's integrated noise, and tools/noise_check.py fails
       row ``noise_silent_resistors`` (at most 0) for any resistor of the
       simulated netlist whose noise is zero or missing.
   * - G4
     - 50 mVpp of ripple at 10 MHz on VDD closed the eye by 17% at tt and
       21% at ff_hot.
     - serious
     - Not fixed. Three paths were found (doc/notes/bias-supply-rejection.md):
       X's compensation split between the rails and the PB follower's body
       effect below about 20 MHz, and above it the mismatch of the
       capacitance to VDD between the photodiode and its replica with the
       DAC's junctions, which must match within 1.6 fF for 5 uA/V at
       500 MHz. Fixing the first two regressed PB's start-up and loop
       margin, and the third is out of reach over the MIM's spread. The
       row is on signoff/pending. The eye with the ripple is met.
     - Bench ``supply`` (row ``supply_sensitivity``, at most 5 uA/V from
       1 MHz to 500 MHz) and the second data record of ``wake`` (row
       ``ripple_eye``, at least 150 mV), run before the deck was split.
   * - G5
     - A DC error after the search becomes duty-cycle distortion, and the
       input range and sensitivity were stated nowhere.
     - moderate
     - The eye post script prints the distortion (mean rising against mean
       falling zero crossing) and the crossing spread. The eye's light is
       set by deck parameters, and ``make input-range`` runs the eye at
       other levels (doc/input_range.md). The noise bench prints the input
       noise over the chain's whole noise bandwidth for the sensitivity
       estimate in the datasheet.
     - Row ``eye_duty_cycle_distortion`` (at most 40 ps), and
       tests/test_eye.py with a known offset, a post-cursor and a record
       with an extra crossing.
   * - G6
     - The well diode was the N+ to p-well model (50.6 fF) where the
       isolated p-well's junction is the p-well to deep n-well model
       (23.3 fF).
     - moderate
     - The kit's pw2dn model. Its series resistance of about 1.6e-11 Ohm
       left 1.9 uA of KCL error at IN and stopped the power-up transients,
       so every deck sets it to zero with altermod
       (doc/notes/tia-well-diode-series-resistance.md).
     - ``rgc_loop``, ``ac``, ``noise``, ``tia_startup`` and ``eye`` at every
       corner.
   * - G7
     - The merge dropped the tail dummies and most of the tails' junction
       area with them.
     - moderate
     - A device is dropped only when all four terminals are one net.
     - tests/test_merge_fingers.py (a dummy on a tail keeps its junctions).
   * - G8
     - The comparator's decision (1.038 ns at ss_cold) and PB's settling
       after a late IBIAS were pending without attempts at the failing
       corner, and the crossed corners came from older cells.
     - moderate
     - The comparator's clock is gated by EN at one NOR gate, two gate
       delays shorter: 0.946 ns at ss_cold
       (doc/notes/comparator-low-supply-regeneration.md). PB after a late
       IBIAS stays unmet at ss_cold and ss_hot after sixteen attempts at
       ss_cold, whose best meets it at every corner but fails PB's
       power-up row (doc/notes/bias-start-up-without-ibias.md), and is on
       signoff/pending. ``make crossed`` was run again on the present cells
       (doc/crossed_corners.md).
     - Rows ``comparator_decision`` and ``bias_late_pb_settle``.
   * - G9
     - A pytest test applied the logic fault, the matching rows ran at tt
       alone, tia_startup clamped its times at zero and took the last
       sample as final, and the FO4 test passed a factor of 2.
     - minor
     - The test is removed. comparator_offset and buffer_offset run at tt
       and ff_cold, the corner of least overdrive, where the comparator
       misses its 3 mV (3.14 mV, doc/notes/comparator-offset.md).
       tia_startup takes the final level as the mean of its last 20 ns,
       prints no figure where IN has not settled, and counts only after the
       IBIAS ramp. The FO4 test brackets tt within a factor of 2 and checks
       the edges' order. .ci/run installs the tools that Debian packages.
     - The rows and tests themselves.

5. Power-down
=============

The plan's power-down mode was read by hand against the netlists before it
was built (findings H1 to H8). The table gives what was built for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - With PD high the boosters drew about 0.15 mA each through RB, and a
       TIA cut off entirely let the photocurrent lift IN above VDD.
     - serious
     - A PMOS header on each RB and an NMOS holding LG low. The start-up
       hold stays on as IN's clamp.
     - Rows ``pd_current_typical``, ``pd_current`` and ``pd_in_below_vdd``
       of ``power_down``.
   * - H2
     - With the host's IBIAS still flowing, the IBIAS diode kept PG live.
     - serious
     - PD shorts IBIAS's gate line to VSS and holds PG at VDD, NB at VSS and
       PB at VDD (doc/notes/bias-power-down.md).
     - The same rows, with IBIAS flowing from its own source.
   * - H3
     - PB followed X above the PB loop's crossover, and X's compensation was
       split between the rails.
     - serious
     - Fixed with J2: X's compensation and the follower's body on VQ
       (doc/notes/bias-supply-rejection.md).
     - ``supply_sensitivity`` (pending) and ``ripple_eye``.
   * - H4
     - The new decks and drawn configurations threatened the 30 minute
       budget.
     - serious
     - One deck a corner for power-down, wake-up and ripple (about 75 s of
       CPU at tt), and an .ac bench for the supply.
     - The sign-off run's time in README.md.
   * - H5
     - CLK kept toggling in power-down, in the comparator and the logic's
       flip-flops.
     - serious
     - CLK is gated by EN at the comparator's first gate, and offset_cal's
       clock by PD through the kit's sky130_fd_sc_hd__dlclkp_4. The gate
       itself draws 1.47 uA at tt with CLK running (flow power report),
       which is on signoff/pending.
     - ``pd_current`` with CLK running. The flow prints ``pd_current_ua``
       from its power report.
   * - H6
     - After PD, PB starts from VDD and needs longer than the 16-cycle wait.
     - moderate
     - offset_cal waits 36 cycles after PD falls (WAKE_WAIT, 30 before the
       DAC moved to VQ, doc/notes/logic-wake-wait.md). A rising clock edge
       that finds rst_n low ends the long wait, so rst_n must be released
       with PD or 20 or more cycles after it, as the datasheet states.
     - Rows ``pd_pb_settle`` and ``pd_dac_msb_share`` (``wake``), and the
       logic bench's PD cases.
   * - H7
     - The PB replicas could not move into the DAC's array without moving
       X, and a listed receiver would hide its own schematic.
     - moderate
     - Nothing is drawn here beyond the LA. The replicas stay in bias_core.
     - Carried to the drawing of the TIA, DAC and bias.
   * - H8
     - A re-calibration on live data reads whatever bit is present.
     - moderate
     - The host holds steady light from PD falling until DONE, as the
       datasheet states.
     - ``wake`` holds steady light until after DONE and runs the data from
       692 ns.

6. Review after power-down landed
=================================

The receiver was read as netlists once power-down, the supply rows and the
offset repairs had landed (findings J1 to J8). The table gives what was built
for each. Figures named "closing run" are from the sign-off run of README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The DAC's unit drains had no DC path in power-down and swung to
       -20.9 to -32.7 V as PD fell, the kick node P went to -0.7 V, OUTP
       and OUTN floated, and no deck entered PD from operation.
     - serious
     - trim_dac takes PD and pulls every internal node low in power-down,
       the half-LSB midpoint to VQ (doc/notes/dac-power-down-levels.md). P
       is clamped to VSS from the PD pin. The buffer's header cuts the
       followers and two pull-downs hold OUTP and OUTN at VSS, and the
       header turns on slowly so that it does not kick the LA's outputs
       (doc/notes/buffer-power-down-level.md).
     - power_down enters PD from operation and leaves it, and
       tools/node_range.py (tested) prints every receiver node's lowest
       voltage and highest excess over VDD: rows ``pd_node_low`` and
       ``pd_node_high`` (closing run: -263 mV and 169 mV at worst, ff_hot).
   * - J2
     - Supply sensitivity of 70.7 to 179.2 uA/V, bounded by the photodiode
       on VDD against its replica, the bias paths and the DAC's junctions.
     - serious
     - VPD (5.2 kOhm, 30 pF) for the cathode and the replica. VQ (2.1 kOhm,
       37 pF) for the DAC and PB's reference, with X's compensation and the
       follower's body on it. The input deep n-wells on VPD. The boosters'
       path stays open, because the shared feed that closed it broke the
       model's input admittance (doc/notes/tia-supply-rejection.md).
     - ``supply_sensitivity`` and ``supply_sensitivity_code60`` (closing run: 6.07 to 19.7 uA/V at code 28 and 10.8 to 20.5 uA/V at code 60, against 70.7 to 179.2 uA/V before),
       both pending. ``ripple_eye`` and ``ripple_eye_bright`` (528 mV and 526 mV at worst, ff_hot).
   * - J3
     - The comparator's offset was traded for its decision time, and the
       evaluate edge lifted the pair's drains 0.26 V above VDD.
     - serious
     - A first stage in moderate inversion ahead of the StrongARM latch,
       powered while EN is high, and the pair's drains no longer
       precharged (doc/notes/comparator-offset.md).
     - ``comparator_offset``, ``comparator_decision``, ``comparator_cin``
       and the new ``comparator_device_voltage`` (closing run: 2.39 mV at tt and 2.30 mV at ff_cold, 0.757 ns at ss_cold, 12.9 fF, and 2.21 V against 1.98 V), the last pending.
   * - J4
     - Merged copies shared one mismatch draw, so the LA's tails spread
       10.75% instead of 1.26%.
     - serious
     - tools/merge_fingers.py writes mult equal to m.
     - tests/test_merge_fingers.py. The sampled rows ran again in the
       closing run, and ``make offset-worst`` ran after the closing run (doc/offset_worst.md).
   * - J5
     - The well diode's series resistance was zeroed by altermod lines in
       the decks, so a deck without them carried 1.9 uA of KCL error.
     - moderate
     - cells/pw_dnw_junction.spice, the kit's p-well to deep n-well model
       with rs = 0, for M1's wells and the PB follower's well. No deck
       alters it.
     - ``tia_in_kcl`` (tia_ac, at most 10 nA) (closing run: 0.0092 nA at worst). A copy at tt with the
       kit's diode gave 1348.7 nA.
   * - J6
     - Claims not borne out by runs.
     - moderate
     - The comparator's history restated in its note. la_offset has a row.
       The pytest tests that ran the whole logic bench are gone. The
       model-slip patch gives the drop that a patched copy gave. The test
       cases say how they were made (tests/cases/README.md). The README's
       CPU time comes from ``/usr/bin/time`` around the closing
       ``.ci/run``.
     - ``la_input_offset`` (closing run: 7.44 mV against 9 mV), the closing run.
   * - J7
     - MPH leaked 2.5 uA at ff_hot, the SR latch had a metastable operating
       point, and the input range at 21 uA was not stated.
     - moderate
     - MPH at L = 0.35 (doc/notes/tia-booster-header-leak.md). Every deck
       that starts from an operating point sets the latch by .nodeset. The
       datasheet gives the range with the 3 sigma offset and the bright
       case.
     - ``pd_current`` (closing run: 2.24 uA at ff_hot, 0.053 uA at tt), datasheet section 7.
   * - J8
     - The closing ``.ci/run`` took 192 CPU minutes.
     - serious
     - The offset search runs from the operating point with a 40 ns ramp a
       leg and a 1 ns step limit, the comparator's offset by a binary
       search in one transient, the long transients with KLU, and the
       power-down deck is split in three.
     - The closing run (164.6 CPU minutes against 150, on signoff/pending).

7. Review of the amended plan
=============================

The amended power-down and supply sections of the plan were read against the
netlists (findings K1 to K5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - At ff_hot and code 60 the ideal quiet nodes already left 4.69 uA/V,
       and an RC node for the boosters needs about 20,000 um2.
     - serious
     - The row budgeted as a sum of paths before sizing
       (doc/notes/supply-rejection-budget.md). RC nodes only for the
       cathode (VPD) and for the DAC and PB's reference (VQ).
     - ``supply_sensitivity`` at codes 28 and 60, pending with the
       analysis and the attempts.
   * - K2
     - A 3 sigma part at 15 uA of light runs out of DAC range.
     - serious
     - The datasheet gives the light that a 3 sigma part trims beside the
       range of a part without offset.
     - Datasheet section 7, from ``offset_untrimmed_3sigma`` (6.07 uA, so a 3 sigma part trims about 6.3 to 9.4 uA).
   * - K3
     - PD rising drove P toward -1.5 V.
     - serious
     - P is clamped to VSS by a device driven from the PD pin ahead of the
       inverter.
     - ``pd_node_low``.
   * - K4
     - A weak-inversion first stage settles too slowly for the search.
     - serious
     - The first stage runs in moderate inversion (6/1 pair, 23 kOhm
       loads, gain 4.4 at tt), shown on one sizing in a copy before the
       cell changed.
     - ``comparator_offset``, ``comparator_decision`` and
       ``comparator_cin`` together.
   * - K5
     - One power-down deck with every record grew to about 720 s a corner.
     - moderate
     - Three decks: power_down (current and node range), wake (wake-up,
       search, a record without and one with ripple) and wake_bright (the
       search and a ripple record at 15 uA), each timed at ss_cold.
     - The closing run (power_down 77 s, wake 204 s and wake_bright 108 s at the longest corner).

8. Start-up after a slow supply ramp
====================================

One case was found after the review of the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - rst_n released 40 ns after a 1 us ramp misses the offset at ss_cold.
     - moderate
     - Datasheet section 5 holds rst_n 450 ns after the ramp.
     - ``make ramp-settle`` (doc/ramp_settle.md).
