HOKSA design review
===================

The findings below come from the review of the plan, held before any design work, its second
review, the review of the first cut, held before the core was drawn, and the review of the built
specification, held with the core drawn and extracted. Each finding gives the case that fails, its severity, the fix taken (or the reason for none)
and the test or run that shows it. A run named here is a bench of ``signoff/hoksa.toml`` (the
whole circuit, with ``hoksa_ota`` and ``hoksa_bias`` extracted from their layouts),
``signoff/hoksa_ota.toml`` or ``signoff/hoksa_bias.toml`` (the drawn blocks), or
``make crossings`` (``doc/crossings.md``). A finding whose part is not built yet names its row
in ``signoff/pending``.

Severity: *high* means a row of the specification would be missed, or passed on a wrong
measurement; *medium* means a budget line or a margin would be lost; *low* means a figure
would be misread without a row being at stake.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - O1, L3
     - Hold-phase ``.ac`` and ``.noise`` have no DC path at X: at every corner X floats
       0.1 to 0.2 V off VCM, OUT sits on a rail, and phase margin and noise are read on a
       saturated OTA (the noise reads low and passes).
     - high
     - A bench-only noiseless 1 Gohm across C_F; each small-signal bench checks OUT and X
       against their targets (the leakage drop on the 1 Gohm taken off) and the OTA's DC gain
       at the operating point, the loop gain at 1 Hz, against the 73 dB gain budget, since a
       device out of saturation takes it lower.
     - ``benches/stability.sp`` and ``benches/noise.sp``; rows ``stability_op_hold``,
       ``stability_op_sample``, ``stability_op_gain`` at every corner; the planted fault
       ``stability_no_dc_path`` removes the 1 Gohm and fails ``stability_op_hold``.
   * - O2, L2
     - Settling measured against its own hold's end: a tail that settles at 485 to 525 ns
       reads 443 to 448 ns and passes; timing from P2 drops the gap and clock delay.
     - high
     - Time from CLK's falling crossing at the pin; final value from the same cycle's hold
       stretched to 2.1 us, a line fitted over its last 0.8 us; OUT at 450 ns is printed too.
     - ``benches/settle.sp`` with ``benches/post_settle.py``; rows ``settle_rise`` and
       ``settle_fall`` at every corner, with the OTA extracted in ``hoksa.toml`` and
       ``hoksa_ota.toml``; the model adds the clock generator's CLK-to-P2 delay, measured at
       the corner, so that it is timed from the same start (``benches/model.py``).
   * - O3
     - The inner PMOS mirror is unshielded from VDD: at tt its V_SD is 1.2 V against 0.65 V on
       its diode, about 2 mV of systematic offset and -47 dB of supply rejection.
     - high
     - Every PMOS mirror output is cascoded, PCAS referred to VDD, the mirror gates taken from
       the cascodes' drains so that every mirror device sees the same V_SD.
     - ``benches/ota.sp`` prints the systematic offset, row ``ota_sys_offset`` (0.5 mV) at
       every corner; rows ``psrr_10k`` and ``psrr_730k`` at every corner.
   * - O4
     - The ADC's sampling edge lands on S2 opening: S2's charge kicks OUT by about 1 mV per fC
       while the ADC switch opens, a signal-dependent error up to an LSB.
     - high
     - The clock generator exports HOLD and HOLDB: HOLD rises no earlier than P2 and falls at
       least 1 ns before P2 falls.
     - ``benches/clkgen.sp``, rows ``clk_hold_after_p2``, ``clk_hold_before_p2`` at every
       corner and ``clk_hold_before_p2_fast_cold`` at the ff, 1.98 V, -40 C crossing.
   * - O5
     - Held-sample benches sit below ngspice's numerical floor: 50 dB of supply rejection is
       63 uV on 1.0 V against about 1 mV of default tolerance.
     - medium
     - Tight tolerances in every held-sample deck; supply rejection from the held samples with
       tones less the same run without.
     - ``benches/psrr_known.sp``: a 63.2 uV 10 kHz tone on VIN reads 50 +- 0.5 dB (row
       ``psrr_known_answer``) and the run without a tone stays under 6 uV at 10 kHz (row
       ``psrr_known_floor``).
   * - L1
     - Regular-threshold transmission gates do not conduct at mid-rail at ss, 1.62 V, -40 C:
       20 to 34 kohm against S2's 2 kohm.
     - high
     - Low-threshold transmission gates, each held to an R_on budget.
     - ``benches/switches.sp``, rows ``s1_ron``, ``s2_ron``, ``s3_ron`` at every corner; the
       R_on table of ``make tables``; the switches bench at every crossing.
   * - L4
     - EN low that cuts every bias branch leaves IBIAS with no path: the bench current drives
       the pin to junction breakdown.
     - medium
     - EN low steers IBIAS to VSS, pulls NBIAS and NCAS to VSS and PCAS to VDD; the bench
       source has a real compliance.
     - ``benches/startup.sp`` prints the IBIAS pin's range while disabled and fails beyond
       0.3 V outside the rails, at every corner, with the bias extracted.
   * - L5
     - The sequencer's BIAS_EN needs a clock edge to clear.
     - medium
     - Every flop resets asynchronously from RST_N; EN or RST_N low clears its outputs at once;
       BIAS_EN is EN and RST_N, with no flop; the benches hold RST_N low through the supply ramp.
     - ``tb/run.sh`` (bench ``logic``): the random bench with clock stops and the reset test on
       unknown outputs, on the RTL and on the flow's cells (rows ``logic``, ``logic_reset``);
       ``benches/seq.sp`` on the cells' transistors at every corner: EN low with CLK stopped
       clears all three outputs (row ``seq_clear_delay``); the planted fault ``seq_ready_early``
       fails ``logic``.
   * - B1
     - The noise budget cannot be met as split: 350 to 380 uV at ff_hot with cap low.
     - high
     - A MIM load at OUT sized against the kit's measured channel-noise factor; every switch,
       the ADC's included, is counted.
     - ``benches/noise.sp`` at ss_hot and ff_hot (row ``noise``), printing each contribution;
       ``sizing/size_ota.py`` prints the budget; the noise bench at the 125 C crossings.
   * - B2
     - Output-stack headroom checked at the wrong corner: at ss_hot the cascode falls into
       triode at OUT = 0.4 and 1.2 V and 1/(beta A) reaches 0.7 to 1 %.
     - high
     - ss_hot binds the output stack; PCAS and NCAS from self-cascodes that track temperature.
     - ``benches/gain.sp`` at every corner (row ``gain_error``); ``benches/ota.sp`` prints the
       gain at OUT = 0.4 and 1.2 V (row ``ota_gain_ends``, 73 dB, unmet at ss_hot and ff_hot
       after five recorded attempts and listed in ``signoff/pending``).
   * - B3
     - Mirror area for offset breaks the phase margin: about 53 deg against 60 at tt, worse at
       ff, -40 C.
     - medium
     - The mirror pole is kept at least twice the hold crossover; the offset split gives the
       pair 1.0 mV and the mirrors 1.4 mV.
     - ``benches/stability.sp`` at every corner and at ff, 1.98 V, -40 C (rows
       ``stability_hold_fast_cold`` and ``stability_sample_fast_cold``); rows ``offset`` and
       ``offset_hot`` over 30 fixed seeds.
   * - B4
     - S2 and the VCM source sit inside the hold loop, and the settling form leaves them out:
       the model errs -17 to +67 %.
     - medium
     - S2 held under 2 kohm at ss_cold; the settle bench keeps the 500 ohm VCM source; the
       model takes B from Gm and I_slew measured at the corner, dV_eff from charge
       conservation, and R_B C_S and the mirror pole as second-order terms.
     - Row ``s2_ron``; ``benches/model.py`` (row ``model``, the model's settling against the
       settle deck's at every corner); ``tests/test_model.py`` checks a two-time-constant case;
       the planted fault ``model_linear_settling`` (the linear estimate in place of the sinh
       form) fails ``model``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - 1
     - Capacitor mismatch could take the gain error past 0.15 %.
     - medium
     - None needed: the kit's MIM mismatch gives 0.030 % sigma on C_S/C_F with four-unit
       arrays.
     - Row ``gain_mismatch``: the gain bench over 30 fixed seeds with mismatch on, every sample
       held to 0.15 %.
   * - 2
     - The bench ADC switch can hide the amplifier's gain error: its pedestal is 2 to 3 % of
       gain.
     - high
     - The rows are judged on OUT 2 ns before HOLD falls, with the ADC connected; the ADC's
       sample, the switch's pedestal and its gain are printed apart.
     - ``benches/transfer.sp``, ``benches/gain.sp``, ``benches/offset.sp`` with
       ``benches/measure.py``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The OTA's mirrors carry a current gain of one, where the specification asks for a gain
       above one.
     - high
     - 1:2 PMOS mirrors and a 1:1 NMOS mirror at 2 I_b, every device at its first-cut current
       density; ``sizing/size_ota.py`` chooses B = 2 from its table over B = 1, 1.5, 2 and 3.
     - ``benches/ota.sp`` measures the mirror gain from pin currents of the slewing OTA, rows
       ``ota_mirror_gain`` (at least 1.9) and ``ota_mirror_gain_max`` (at most 2.1) at every
       corner, extracted; ``make tables`` prints the sizing table.
   * - R2
     - Holding the noise at B = 2 needs more load than 1.4 times the first cut's.
     - medium
     - C_L 5.5 pF, the first load under 280 uV on the schematic at ff_hot; the 300 ns settling
       stretch is given up for it and stays printed as missed.
     - ``benches/noise.sp`` at ss_hot and ff_hot and ``benches/settle.sp`` at every corner,
       extracted: 283.3 uV at ff_hot (277.3 uV on the schematic) and 318.4 ns at ss_hot in the
       CI run of commit d41b8e7; the schematic sweep of C_L is in ``doc/design-notes.md``.
   * - R3
     - Benches that probe devices by instance name void their runs once the OTA is extracted.
     - high
     - Benches read labelled nets and pin currents only: saturation from the DC gain at the
       operating point, the mirror gain and start-up from pin currents; the OTA's inner nets
       tail, d1, d2, d5 and s5 to s8 are labelled in its layout's top cell.
     - Every bench of ``signoff/hoksa.toml`` runs with both blocks extracted in CI; the
       planted layout fault is caught by a check, not by a crash.

Review of the built specification
---------------------------------

M are the model's findings, Q the sequencer's and D the drawn blocks'.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - M1
     - The model's held error takes A at the final level for the whole step: with A 2000 at
       0.4 V and 8000 at 0.8 V, beta 0.5, it gives 0.40 mV where the integral of dv/A(v) gives
       0.22 mV, so the model's gain error and INL read about twice too large.
     - low
     - The held output is VCM + (C_S/C_F)(VIN - VCM) - v_d/beta with v_d the integral of dv/A(v)
       from VCM to OUT over the measured gains; the model bench judges its held outputs at the
       gain bench's inputs by the gain bench's endpoint and segment slopes.
     - ``tests/test_model.py`` (a hand-worked held-error case); the model's gain error beside the
       transistors' at every corner in ``doc/datasheet.md``; ``make linearity``.
   * - M2
     - The model's tests miss factor-of-2 and swapped-edge slips: 12 of 14 one-line mutations
       passed them.
     - low
     - Hand-worked cases: two unequal whole edges through the rise and fall forms, the held
       error, the noise terms, the hold and sample loads, a known-phase case for the mirror-pole
       measure.
     - ``make model-slips`` (``tests/model_slips.py``) applies each slip of the review to a
       scratch copy: all 11 caught; none is a listed miss.
   * - M3
     - The mirror pole's second-order term acts through slewing too, so the model reads 5 to
       7 ns fast.
     - low
     - The term acts on the linear part alone, from the band B eps; each edge's sinh time is
       printed split into its slew and linear parts.
     - Row ``model`` at every corner; ``tests/test_model.py`` (the whole-edge cases and the
       slip that applies the term through slewing).
   * - M4
     - The datasheet writes a garbled or missing model figure as "-", which it defines as "not
       run at that corner", and names no view for the model's table.
     - low
     - Any ``name =`` line of the model bench's logs that is not a number is an error, as is a
       figure that one corner prints and another does not; the table names its view.
     - ``tests/test_datasheet.py`` (a garbled, a ``nan`` and a missing figure, each refused).
   * - M5
     - A model record of one corner filed under another corner's folder is accepted by the model
       and by ``make linearity``.
     - low
     - A record's corner name, supply and temperature are compared with the corner it is read
       for (the bench's own, or the locked limits file's for the folder).
     - ``tests/test_model.py`` (a record read for another corner, supply or temperature, each
       refused).
   * - Q1
     - A short EN or RST_N low pulse (0.15 ns at tt) clears RUN but not READY, so the clock
       generator stops in sample while READY says the held sample is valid.
     - medium
     - READY's chain is cleared by RUN too, and READY is gated by RUN, EN and RST_N; the pin
       table states a 4 ns minimum low pulse, from the kit flops' reset pulse widths at ss
       with the block's reset net's transition.
     - ``benches/seq_pulse.sp``: EN and RST_N pulses at 4 ns and at 1 ns at every corner (rows
       ``seq_pulse_ready_orphan``, ``seq_pulse_min_clear``, ``seq_pulse_min_restart``); the
       logic bench's 4 ns pulses. Pulses under the minimum can still leave a READY runt under
       1 ns (``doc/design-notes.md``).
   * - Q2
     - Reset release is timed against an invented 200 ns input delay, and no bench releases
       near a CLK edge.
     - medium
     - EN and RST_N false-pathed to the flops' clears, every path to the outputs bounded at
       5 ns; a release near an edge gives RUN at the third or fourth edge.
     - ``benches/seq_release.sp`` at ss_hot and ff_hot (rows ``seq_release_edges_least`` and
       ``seq_release_edges_most``, 3 to 4); the logic bench's releases within 0.5 ns of an edge;
       rows ``flow_violations``, ``flow_setup``, ``flow_hold``.
   * - Q3
     - EN falling mid-hold leaves READY 0.3 ns ahead of a runt HOLD at tt, unchecked at ss and
       ff.
     - medium
     - READY falls two gates after EN or RST_N, ahead of RUN and the clock generator's HOLD.
     - Row ``seq_ready_lead`` (at least 0.3 ns, a kit flop's setup at ss) at every corner, with
       the clock generator and the ADC's switch on HOLD.
   * - Q4
     - The sequencer's netlist carries no wire loads, and the drawn blocks' tables call the run
       "the sequencer's kit cells extracted".
     - low
     - ``flow/seq_spice.py`` adds the flow's SPEF capacitance to every net; the datasheet calls
       the sequencer a netlist of kit cells with the flow's wire capacitance, and in the drawn
       blocks' runs names the kit cells as signoff takes them, from the kit's layouts.
     - ``tests/test_seq_spice.py``; row ``flow_netlist`` (the committed netlist is the flow's,
       with its capacitance); the seq decks at every corner.
   * - D1
     - The drawn 1:2 PMOS mirrors read 1.66 to 1.77 under the kit's stress model, since the
       centre diode unit stood alone 0.29 um from both diffusion ends; signoff's extraction
       writes no sa or sb, so the extracted row read 2.00. The bias's units sat at unequal
       distances too.
     - high
     - Every matched unit of the OTA at the same diffusion-edge distances (PMOS mirrors
       B B, A A, B B of 12/1 units with end dummies, dummies at the pair's break); every matched
       unit of the bias between two dummies a side, at the model's reference distance. The
       layout scripts write finger netlists with each finger's sa and sb.
     - ``benches/stress.sp`` (rows ``ota_stress_mirror_gain``, ``ota_stress_mirror_gain_max``,
       1.9 to 2.1) and ``benches/bias.sp`` (rows ``bias_tail_drawn``, ``bias_cascodes_drawn``)
       on the finger netlists at every corner; planted faults ``ota_mirror_unit_at_break``,
       ``bias_unit_at_break`` and ``bias_cascode_unit_at_break``.
   * - D2
     - The bias input switch works near its threshold at ss_cold: the IBIAS pin sits at 0.94 V
       (1.38 V with its drawn distances), where a host's PMOS source needs 0.4 V under VDD; the
       bench's tanh source hid it.
     - high
     - A low-threshold input switch; every bench's IBIAS from a kit PMOS cascode source.
     - Rows ``bias_pin_headroom`` and ``bias_pin_headroom_drawn`` (at least 0.4 V),
       ``bias_source_saturation`` and ``bias_tail_source`` at every corner (``benches/bias.sp``);
       the startup bench's check of the pin while disabled.
   * - D3
     - INN carries 3.20 fF to d1 and d2 against INP's 2.44 fF; d1 and d2 follow VDD in hold.
     - low
     - INN and INP drawn as mirror images: 2.54 against 2.52 fF.
     - ``signoff extract signoff/hoksa_ota.toml hoksa_ota``, recorded in ``doc/design-notes.md``;
       row ``psrr_730k`` (stretch) read again, still missed and listed in ``signoff/pending``.


Review of the drawn core under the stress model, and of the plans for CI, the drawn array and the macro
------------------------------------------------------------------------------------------------------

C are CI's findings, A the datasheet's, K the plans' for the drawn array and the whole macro, G
the review of the plan for the gain-programmable version (held on the built specification). K1 to
K3 concern parts not built yet, which stand in ``signoff/pending`` under keys with no colon.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - The drawn blocks' configurations ran at nice 19 beside the whole circuit's eight workers:
       with other simulations on the machine, or under a 2-core affinity, their settle and
       startup runs at tt had not ended after 30 minutes, and both ended SIGNOFF FAIL.
     - high
     - No configuration at a lower priority: ``make check`` runs the drawn blocks'
       configurations side by side with ``signoff run -j`` shares that add up to the cores of
       the process's affinity (nproc), then the whole circuit's with all of them.
     - ``.ci/run`` on a clean clone with an empty HOME, on 8 cores and under ``taskset -c 0,1``,
       both timed (README, "Run it").
   * - C2
     - About 200 core-minutes a CI run, past the 180 that the budget allows with the gain-4
       rows; the psrr bench's runs of two 51.1 us transients took over 10 minutes each.
     - high
     - Cheaper runs, every row, corner, seed and fault kept: one psrr transient a corner (the
       run without tones as the psrr_floor bench at tt, with a row at each tone); the offset
       and gain decks' warm-up 0.85 us shorter and reltol 1e-4; the settle deck's warm-up
       shorter; startup after a 2 us supply ramp. Each change shown at one corner, old figure
       against new, in ``doc/design-notes.md`` ("CI time: the schedule and the cheaper runs").
     - ``.ci/run`` prints its CPU time and, after the sign-off, each bench's core-minutes
       (``.ci/bench_time.py``); rows ``psrr_known_floor`` and ``psrr_known_floor_730k``; both
       wall times and the CPU time in the README.
   * - A1
     - The datasheet gave no sampling instant: a 10 kHz sine's held samples lag the input by
       about 25 ns at ss_cold.
     - medium
     - The aperture delay, from CLK's fall at the pin to the effective sampling instant, at
       every corner in the datasheet with what sets it (the input network's lag from P1E's
       fall, less the clock generator's CLK-to-P1E delay).
     - ``benches/aperture.sp``: rows ``aperture_delay``, ``aperture_p1e_lag`` and
       ``aperture_clock_delay`` (stretch, no limit) at every corner.
   * - A2
     - READY does not time the hold, and the droop was not stated: with CLK stopped for
       20.5 us the held output drifts about 20 to 25 uV/us at 125 C.
     - medium
     - The droop, the longest hold within 0.4 mV and the level-dependent share of the gain
       error in the datasheet; its cause, the junctions of S3 and its dummies on X, in the
       design notes. The droop deck runs at gmin 1e-15, since ngspice's default gmin reads as a
       picoampere of junction leakage.
     - ``benches/droop.sp``: rows ``droop``, ``droop_hold_max`` and ``droop_gain_share``
       (stretch, no limit) at ss_hot and ff_hot.
   * - A3
     - An EN or RST_N pulse under the 4 ns minimum can clear RUN and let READY rise again for a
       fraction of a nanosecond while RUN is low; the README said READY never outlives RUN.
     - low
     - The pin table and the README state what a pulse under the minimum can do; the 4 ns and
       1 ns rows stay.
     - ``benches/seq_pulse.sp`` swept from 0.1 to 4 ns: rows ``seq_pulse_runt_width`` and
       ``seq_pulse_runt_ready`` (stretch, no limit) at every corner, beside
       ``seq_pulse_ready_orphan``.
   * - K1
     - In the planned drawn capacitor array, unused groups couple sideways to used ones: the
       gain row would read 0.16 to 0.18 % at gain 1.
     - high
     - Not built: a VSS shield between units and X's couplings printed at each gain, with the
       drawn array.
     - ``signoff/pending`` row ``array_drawn``.
   * - K2
     - The whole macro's LVS cannot pass with the sequencer's wire capacitors in its netlist.
     - medium
     - Not built: the netlist script writes the kit's cells alone for LVS and the wire
       capacitance to a file of its own, with the macro.
     - ``signoff/pending`` row ``macro``.
   * - K3
     - Only the function row would judge the top level's wiring, whose X-to-OUT coupling can
       add 0.18 % of gain.
     - medium
     - Not built: the macro's configuration runs the gain rows and settling on the whole macro
       extracted.
     - ``signoff/pending`` row ``macro``.
   * - K4
     - C_X at gain 1 may pass its 0.2 pF budget once the unused groups' plates, switches and
       wires sit on X, and take the gain-1 noise row with it.
     - medium
     - No group switch larger than its gain needs: groups B and C's S1 at half group A's, their
       S2 an lvt NMOS alone (it passes only VCM), folded with the plate on the shared inner
       diffusion (215.5 fF at ss_cold with group A's switches, 195.4 fF now, ss_cold binding);
       C_X printed at every gain; the noise row read with the groups in place. The NMOS-only S2
       also took the unused plates' VDD coupling off X (10 kHz supply rejection 61.2 dB with
       transmission gates, 63.8 dB now, ff_hot).
     - ``benches/noise.sp``: rows ``cx_gain1`` (at most 200 fF, ss_hot and ff_hot), ``cx_gain4``
       (printed), ``noise`` at gain 1 with the groups and the load switches; every gain in
       ``make modes``.
   * - G1
     - Floating unused capacitor groups pump charge into X at 125 C: 0.42 mV at OUT, 0.2 % of
       gain on the top segment at gain 1.
     - high
     - An unused group's plate is tied to X by a static switch, its S1 and S2 held off, so it
       holds no charge.
     - ``benches/gain.sp`` and ``benches/transfer.sp`` step from VCM to 1.2 V at gain 1: rows
       ``gain_error`` and ``function`` at every corner; gain 2 in ``make modes``.
   * - G2
     - Both plain routes to settling at gain 4 break a row: twice the OTA's current breaks the
       supply, every load unit switched breaks the gain-1 noise row.
     - high
     - 2 pF of the load hardwired, 1.5 pF switched on at gains 1 and 2, 2 pF at gain 1
       (``sizing/size_gain.py``); the switches' own noise a term of the noise bench.
     - Rows ``noise`` at gain 1 (``noise_load_switch_uv`` printed), ``gain4_settle_rise`` and
       ``gain4_settle_fall`` at ss_hot, ``gain4_supply`` at tt.
   * - G3
     - A select registered on CLK's rising edge races HOLD's fall and P2's: a runt on a group's
       S2 kicks OUT about 25 mV while the ADC tracks.
     - high
     - The clock generator latches the selects while P1 is high and gates each group's phases
       from its parent's own nodes (NOR3, NAND3), so every copy lies inside its parent; the
       sequencer holds READY low from the change to the second hold phase after it applies.
     - ``benches/clkgen.sp``: rows ``clk_group_inside``, ``clk_group_p1e_lead``,
       ``clk_select_after_p2``, ``clk_select_glitch`` at every corner and at ff, 1.98 V, -40 C;
       the mode-change bench ``benches/modes.sp`` at ss_cold and ff_hot; the logic bench with
       GAIN driven.
   * - G4
     - The plan held noise at gains 2 and 4 referred to the input, where the specification's
       row reads at the output.
     - medium
     - The output figure is printed at every gain against 300 uV with the input-referred one
       beside it; out of reach at gains 2 and 4, unmet with three recorded attempts.
     - Rows ``gain4_noise`` (in ``signoff/pending`` with its three attempts) and
       ``gain4_noise_input`` at ff_hot; gain 2 in ``make modes`` (``signoff/pending`` row
       ``modes/gain2_noise``).
   * - G5
     - CI cannot take every mode row at every corner: about 50 more core-minutes.
     - medium
     - Gain 4 in CI at its binding corners only (staircase at every corner, settling at
       ss_hot, noise and supply rejection at ff_hot, phase margins at every corner); gain 2 and
       every corner in ``make modes`` with ``doc/modes.md`` recorded.
     - ``.ci/run`` on a clean clone, timed (README, "CI time").
