Design review
=============

The plan was reviewed before circuit design by working concrete cases through it by hand and with small behavioural models of the loop equations and the state table. A second reading of the plan and the specification added cases R1 to R5. Each finding below has its failing case, the fix taken and the test or run that covers it. A cover marked pending waits for a part that is not built yet and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - With two-flop synchronisers on the ready inputs each wait took three clocks, so a 10% pulse at 800 kHz (125 ns) could not fit and pulses were dropped.
     - One capture flop per input on the falling edge, with the state register as the second stage, so each wait is two clocks and B to F takes 98 ns.
     - ``loop.pulses`` at fsel 1 (row ``one_pulse_per_cycle``); the logic bench ``benches/logic/carousel_tb.sv`` counts five clocks from B to F on the shortest pulse (row ``logic_bench``).
   * - DR2
     - serious
     - The DC benches started the 47 uF DC block at VPWR/2 while the output mean sat at 10%, so a large load current flowed for the whole run and every pulse spanned B to H.
     - Each DC point holds the DC block at its own mean. The modulation limit under large load current is stated in the datasheet.
     - Bench ``loop`` (points p1 and p2). The recorded run with the DC block at VPWR/2 is pending.
   * - DR3
     - serious
     - With a fixed triangle the loop's unity-gain frequency fell to 34 kHz at 3.0 V and high R and C, and clock quantisation alone gave 0.15 to 0.19% THD+N.
     - Ic = V1ref/Rc, so the triangle follows VPWR and V_T/V_E stays 3.2 at every supply and corner.
     - ``trim.tri_err_pct`` and ``loop.tri_ratio`` at every corner. ``model.thdn_pct`` is pending with the model.
   * - DR4
     - serious
     - A 300 mV rail step moves VG1 by 33 mV. A plain mirror at the transconductor output turned that into 4 to 16 mV at OUT (25 to 37 dB).
     - Cascoded transconductor output of at least 300 MOhm, first OTA CMRR of at least 66 dB, all loop resistors from one 1 um unit.
     - ``psrr.psrr_db`` with and without mismatch, block benches ``gm_dc`` (output resistance) and ``ota_ac`` (CMRR).
   * - DR5
     - serious
     - A 100-cycle mean of OUT moves in steps of VPWR/12,800 with the charge left on C1 at the window ends, so an ideal circuit read 50 to 74 dB.
     - Each window mean is corrected by R1 C1 (V1 at its end minus V1 at its start) / window.
     - ``tests/test_waveform.py``, ``test_corrected_mean_sign_and_size``.
   * - DR6
     - serious
     - V1 averages about VDD/2, beyond a pfet_01v8 pair's input range at 1.62 V and -20 C, and the first OTA's 0.60 V reference at 5.5 V failed the same way.
     - ota_n with an nfet_01v8_lvt pair for the second integrator, ota_p with a pfet_01v8_lvt pair for the first, low-threshold inputs in gm_input.
     - Block bench ``ota_ac`` at ss_cold; every whole-channel bench at ss_cold and ff_hot.
   * - DR7
     - serious
     - Shorting C1 while disabled left V1 at V1ref against an operating point near 0.81 V, so settling took 21 to 71 cycles.
     - While EN is low V1 and V2 are held at VCM and the divider is held, restarting a quarter period into a phase.
     - ``startup.settle_cycles`` at every corner and range.
   * - DR8
     - serious
     - At 800 kHz one clock is 1.56% of a cycle, wider than the 1% settling band, so a loop that dithers by one clock never settles.
     - Settling is judged on the 4-cycle mean duty.
     - ``startup.settle_cycles`` at fsel 1; ``tests/test_waveform.py``, ``test_settle_cycles_known_step``.
   * - DR9
     - serious
     - With VPWR up and VDD absent no pull-down is on, so the latches came up at random and both devices conducted one time in four.
     - A clamp powered from VPWR holds both devices off while VDD is below about 1 V, and both latches power up reset.
     - ``startup.ithrough_ma`` and ``startup.off_drive_v`` over both orders of supply ramp.
   * - DR10
     - serious
     - The locked rows needed 48 to 84 whole-circuit transients, 32 to 63 minutes on 8 cores.
     - Each corner, range and sample is one run that steps through its DC points, the trim search uses a small bench, and a whole-circuit run must take at most 0.9 s of CPU per carrier cycle.
     - ``loop.cpu_s_per_cycle``; the CI time is recorded in the README.
   * - DR11
     - minor
     - Changing FSEL at the end of a period left the new triangle off centre and the duty at 100% for a while, an audible click.
     - The logic switches the divider and the R2 switch together at the centre of a ramp.
     - The logic bench checks the carrier's half periods across a change of FSEL (row ``logic_bench``). The recorded whole-channel run of a range change is pending.
   * - DR12
     - minor
     - ``iq.iq_ma`` sums the simulated rails, where the logic in d_cosim draws nothing.
     - The logic's share is taken from the flow's power report and added in the datasheet as an estimate.
     - Pending with the flow.
   * - DR13
     - minor, not taken
     - Leaving D and H after one clock would shorten the short pulse by about two clocks.
     - Not taken, because G and C would then wait for the ready signal of a device that had not yet turned on.
     - The logic bench checks that B to F takes at least seven clocks when the device turning on answers in 60 ns (row ``logic_bench``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With the DC block at each point's mean no load current flows, so the fast output edge that a large current into OUT causes, and its kick through MP's gate-drain capacitance, was never simulated.
     - Bench ``loop`` adds two points at 90% and 10% duty with the DC block at VPWR/2, about 0.4 VPWR/32 Ohm of load current each way. Off-holding driver stages are sized for the kick.
     - ``loop.ithrough_ma``, ``loop.dt_rise_ns`` and ``loop.dt_fall_ns`` over points p3 and p4; block bench ``ps_timing``.
   * - R2
     - serious
     - EN went straight to the state logic. Falling within a clock's setup window it could leave a three-bit move from A to F half taken, in state D with SET_HI and RST_LO both asserted.
     - EN passes through a two-flop synchroniser, and SET_HI and SET_LO are gated low directly by EN and RST_N.
     - The logic bench drops EN just after SET_HI rises and checks that SET_HI falls at once and both devices end off (row ``logic_bench``).
   * - R3
     - serious
     - A level shifter kept its set state through a core supply loss, so MP could turn on when VDD returned with a weak reset pulse.
     - The VDD-absent clamp also resets both latches from VPWR.
     - ``startup`` case ``after_core_loss`` (``off_drive_v`` and ``ithrough_ma``); block bench ``ps_timing``.
   * - R4
     - serious
     - Two resistor ratios of 0.1% sigma give 0.18 mV sigma at OUT for a 300 mV step, against a 0.3 mV limit, before any fixed error.
     - Open. The ratio sigma that 60 dB needs with margin (about 0.02%) is not yet set for the resistor array, which stays schematic until it is drawn.
     - ``psrr.psrr_db`` with 4 mismatch samples (row ``supply_rejection_mismatch``); the longer mismatch run that records the sigma is pending.
   * - R5
     - serious
     - The transconductor's local loop and the V1ref/Rc converter loop had no phase margin check.
     - Both loops get a phase margin figure with their real source impedance, held to at least 50 degrees at every corner.
     - Rows ``transconductor_phase_margin`` (``stab.pm_gm_deg``) and ``converter_phase_margin`` (``carrier_dc.pm_car_deg``) of the project's own configuration.

Review of the first circuit
---------------------------

The whole channel of the first circuit was read cell by cell and rerun at one corner each in instrumented copies. Its findings and the fixes now in the sources are below. Figures in this table come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC1
     - serious
     - psrr and loop corrected each window with a fixed R1 C1 of 22 us, where the corner's own is 17.4 us at ff_hot and 27.1 us at ss_cold, so supply rejection read 51.9 and 59.4 dB where the circuit gave over 80 dB.
     - The harness carries a replica of R1 and C1 built from the same kit units, measured in every run (``loop.r1c1_us``, ``psrr.r1c1_us``), and every corrected mean uses it.
     - ``tests/test_post.py``, ``test_replica_r1c1``, ``test_loop_gain_needs_this_corners_r1c1``; ``psrr.psrr_db`` at every corner.
   * - FC2
     - serious
     - V2 stepped outward by about 95 mV at each carrier edge, ota_n's output impedance against the carrier current step, so the triangle ratio read 1.6 to 2.2 times high and the comparator's short pulse at 90% duty was made by the step.
     - The triangle ratio comes from line fits on the ramps. The carrier injects the opposite current into V2 through a second pair of sources on the same mirrors, so ota_n's output current no longer changes at an edge. The step is now 1.4 to 5.3% of the triangle amplitude.
     - ``tests/test_waveform.py``, ``test_ramp_amplitude_ignores_the_step_at_each_turn``; row ``carrier_edge_step`` (``trim.v2_step_pct``, at most 10%) at every corner; ``tests/test_trim.py`` step tests.
   * - FC3
     - serious
     - The 10% to 90% step charged the 470 nF damper, so load current still flowed when the 90% window opened and low pulses ran F to D. The drops at ss_cold and 400 kHz had the same cause: the window opened while OUT was still recovering from the step.
     - Every DC point starts with the damper and the DC block at that point's mean, through the damper's return node. At 800 kHz the DC windows open 60 us after the loaded points, because the 10% and 90% points sit near the shortest pulse and the loop takes up to about 55 us (ss_cold) to recover from a loaded point.
     - ``loop.pulses`` at every corner and carrier (row ``one_pulse_per_cycle``).
   * - FC4
     - serious
     - Under load current the handshake caps the duty: a low pulse against current out of OUT runs F to D (141 ns), a high pulse against current into OUT runs B to H.
     - ``make duty-range`` ramps the duty by 1% a cycle toward each end with 0.4 VPWR across the receiver at 800 kHz and reports the range with one pulse a cycle. The loaded points for dead time and through-current sit at 80% and 20%, inside that range. The range was not widened, because shortening D or H opens the race of DR13.
     - ``loop.duty_loaded_pct`` from ``make duty-range`` (recorded, in the datasheet); ``tests/test_post.py``, ``test_loaded_limit_on_a_ramp``.
   * - FC5
     - serious
     - The DC block's return fell to 0 V with the battery, so the filter recharged for about 28 cycles after a core-first enable, and settling was judged on the time OUT spent above VPWR/2, against a final value taken from the window's own tail.
     - The DC block holds its charge through supply events. Settling is judged on the R1 C1-corrected mean of OUT over VPWR, against a steady state taken after the settling window.
     - ``tests/test_waveform.py``, ``test_slow_ramp_does_not_settle``, ``test_corrected_duties``; ``startup.settle_cycles`` at every corner and carrier.
   * - FC6
     - serious
     - While VPWR ramped up with the core on, no transistor of the high-side driver could conduct, so MP's gate floated and its drive reached 0.53 V while disabled.
     - A 254 kOhm res_high_po string from MP's gate to PVDD holds the gate at the source below the driver's range, at PVDD/254 kOhm while MP is on (about 7 uA at idle, 3.6 V).
     - ``startup.off_drive_v`` over both supply orders (row ``disabled_off``); ``ps_timing`` on the extracted core.
   * - FC7
     - serious
     - During preset C1 coupled the rise of VG1 into V1, which was held at VCM, so VCM was 19 to 24 mV off when the preset released after a supply ramp and the loop started off its operating point.
     - V1 is held at V2, which ota_n holds at VCM, so C1 no longer loads the VCM divider, and the V2 preset switch is four times wider. VCM is within 0.02 mV and V1REF within 0.5 mV at release.
     - Block bench ``ref_settle`` (rows ``vcm_at_enable``, ``v1ref_at_enable``, ``v2_preset_at_enable``); ``startup.pop_mv`` and ``startup.enable_step_mv`` (reported).
   * - FC8
     - serious
     - OUT reaches PVDD + 0.94 V and -0.72 V in each dead time, so MN's drain injects into the substrate beside the core.
     - The drawn power stage has guard rings around MP, MN and their drivers, with every substrate tap on VSS.
     - DRC and LVS of ``signoff/power_stage.toml``.
   * - FC9
     - serious
     - The resistor ratio sigma was 0.089%, and 2 of 80 operating-point samples fell below 60 dB of supply rejection.
     - R3 and the lower V1REF leg are each three parallel strings of 33 units, simulated as one string with ``m`` and ``mult`` of 3. Over 80 fixed-seed samples (``make resistor-sigma``) the ratio sigma is 0.0432%, three sigma 194 uV at OUT for a 300 mV step (63.8 dB), worst sample 204 uV (63.4 dB). R1 and its capacitance are unchanged.
     - ``make resistor-sigma`` (bench ``resistor_ratio``), recorded in the design notes; row ``supply_rejection_mismatch``.
   * - FC10
     - serious
     - benches/post.py had no tests, and pulses were counted per 100-cycle window.
     - Known-answer, missing and garbled input tests for every figure of post.py; pulses are counted per carrier period.
     - ``tests/test_post.py``; ``tests/test_waveform.py``, ``test_pulses_per_period``.
   * - FC11
     - serious
     - The gain-boost loops of gm_input, the preset-mode followers and the handshake's ready time had no check.
     - Each loop is opened in bench stab at its real load. The power stage's set-or-reset-to-ready time is a figure of ps_timing on the extracted core.
     - Rows ``folding_booster_phase_margin``, ``sink_booster_phase_margin``, ``preset1_phase_margin``, ``preset2_phase_margin`` and ``power_stage_ready_time`` (at most 25 ns).
   * - FC12
     - minor
     - PGND and VSS returned through 0 Ohm in the harness, trim and stab lacked the comparator's load on V2, and comparator_tran drove its inputs from ideal sources.
     - 0.2 Ohm on PGND and VSS; trim and stab load V1 and V2 with the comparator, its buffer and wire estimates; comparator_tran drives every input through 8 kOhm, the integrators' closed-loop output impedance at 20 MHz.
     - The benches themselves.
   * - FC13
     - minor
     - ``make sim`` stopped at the first bench that missed a row.
     - ``make sim`` runs loop, sine and iq and exits with the worst status. The README gives its time.
     - The Makefile.
   * - FC14
     - minor
     - A whole-channel run took 2.3 s of CPU a carrier cycle and CI 197 CPU-minutes.
     - Each whole-channel bench and bench core takes the solver settings of a recorded comparison with reltol 1e-4 at each corner and carrier, every span that no figure needs was cut, parallel units and the extracted core's parallel fingers are simulated as one instance each, and the trim search starts at the predicted code. Bench loop runs as two analyses of its deck, its 100-cycle windows loose and its dead-time edges tight, its duty ramps moved to ``make duty-range``, and psrr's windows are 10 cycles. The CI run of commit 8495dbf took 91.7 CPU-minutes (13.3 minutes on 8 cores), against 104.3 CPU-minutes for commit e076fa9 on the same machine in the same session.
     - The comparisons in the design notes; ``loop.cpu_s_per_cycle``; the CI time in the README.

Review of the drawn core
------------------------

The landing with the drawn power stage was read again cell by cell, with its layout script, benches and measurement code, and rerun in copies at a fifth crossing, with resistance in the output devices' gates, and under single-line changes to the measurement code. Its findings and the fixes now in the sources are below. Figures come from the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DC1
     - serious
     - With ss transistors at -20 C, VDD 1.62 V and VPWR 5.5 V, full scale (0.69 V each way) starved the transconductor's positive input device through its follower, so the average gm read 2% low at the 90% point and 5.6% at full scale, and the channel's gain error was -1.48%. Block bench gm_dc swept only 0.35 V.
     - A native NMOS follower shifts the follower's gate below its amplifier, and a matching one the mirror diode, so the input device keeps 0.15 V at full scale there. gm_dc sweeps full scale at the corner's VPWR, and the fifth crossing joins ``make crossings``.
     - ``gm_dc.gm_fs_err_pct``, rows ``transconductor_full_scale`` and ``transconductor_full_scale_crossing`` (ss_cold at VPWR 5.5 V); ``make crossings`` and bench loop at the crossing, recorded in the design notes.
   * - DC2
     - serious
     - At the same crossing the carrier's V1REF/Rc converter left its tail 12 mV, so it worked out of its input range (unity gain 0.4 MHz, 4.7 mV of error).
     - A native NMOS input pair on a low-threshold mirror keeps the tail at 132 mV or more.
     - ``carrier_dc.conv_tail_mv`` and ``carrier_dc.conv_err_mv``, rows ``converter_tail_headroom``, ``converter_error`` and their crossing rows.
   * - DC3
     - serious
     - Each output finger's poly was contacted once, about 560 and 580 Ohm of gate that the capacitance-only extraction drops. With it in series at ff_hot and 800 kHz, OUT's falling edge turned MP back on.
     - MP and MN are rows of 10 um fingers between poly bars contacted along their length into m1 trunks, 4.21 Ohm (MP) and 4.86 Ohm (MN) from the drivers that hold them off to the farthest finger.
     - ``make resistance`` with ``tests/test_resistance.py``; bench core with those resistances in series at every corner (``layout/series_gate.py``), recorded in the design notes.
   * - DC4
     - serious
     - The guard rings were tied to their supplies by one via, two or none, and LVS cannot see a missing tie.
     - Rings of 2 um with via arrays along every side that no plate covers, into the PVDD plate, VSS plates and a VPWR rail.
     - The via count of each ring's tie, printed by the layout script.
   * - DC5
     - moderate
     - The level-shifter latches sat 55 um from MN's OUT diffusion with only p+ rings between.
     - The latches are at the far end of the rows, 117 um away, behind MN's n-well ring on VPWR.
     - The layout picture.
   * - DC6
     - moderate
     - The ready sensors sensed the driver end of the gate tracks, which leads the devices when the gate has resistance.
     - Each sensor has its own track from the far end of its gate trunk.
     - The series-gate runs of bench core, whose sensors and probes sit at the devices.
   * - DC7
     - serious
     - The through-current was counted only while both drives exceeded 0.5 V, which 41 ns dead times never allow, so the figure was zero by construction.
     - The figure is the smaller of MP's and MN's channel currents at every instant, read from the kit devices, with no drive gate.
     - ``tests/test_post.py``, ``test_loop_through_current``, ``test_startup_through_current_anywhere``, ``test_channel_currents_take_their_direction_from_the_rails``; ``loop.ithrough_ma`` and ``startup.ithrough_ma``.
   * - DC8
     - serious
     - Bench core allowed two missing edges in each span and direction, and the loaded windows of bench loop counted no pulses.
     - Exactly one rising and one falling edge in every carrier cycle of core but a span's first and last; pulses counted in the loaded windows.
     - ``tests/test_core_post.py``, ``test_one_missing_pulse_fails``; ``loop.loaded_pulse_errors``, row ``one_pulse_per_cycle_loaded``.
   * - DC9
     - serious
     - Worst-of picks were not tested in both orders, so dead times from p1 and p2 only, or the first and last edge, passed.
     - Tests with unequal values in every window and both orders, and an overlap in one window only.
     - ``tests/test_post.py``, ``test_loop_dead_times_worst_of_every_window`` and ``test_loop_through_current``.
   * - DC10
     - moderate
     - The trim search's procedure had no test, its predictor took the amplitude as falling with the code, bench trim held V1 with a controlled source, and the trim ended at its top code with 5.9% left at two crossings.
     - A stand-in bench records every simulation's conditions; the law is ``carrier_units`` in one place; integrator 1 is the transistor cell; the DAC is 21 fixed and 55 reference units. The high-R-and-C corners now need code 14.1 to 14.5, and the low ones code 0, which puts them within 0.7% of target at 27 C, so the range has no code to spare at its low end (a 4-bit DAC with steps of at most 3.5% spans a current ratio of 1.71 against the 1.69 that R and C need).
     - ``tests/test_trim.py``, ``test_trim_searched_at_nominal_and_judged_at_the_corner``, ``test_search_first_step_goes_the_right_way``; rows ``triangle_amplitude`` and ``triangle_amplitude_crossing``.
   * - DC11
     - minor
     - The enable-settling band was 0.01 of duty, not 1% of the final value.
     - The band and the steadiness check are fractions of the final duty.
     - ``tests/test_post.py``, ``test_startup_settles_within_one_percent_of_the_final_duty``; ``startup.settle_cycles``.
   * - DC12
     - minor
     - psrr's solver setting was judged in dB, and the loop setting's deciding case had no reference tighter than reltol 1e-4.
     - psrr's comparison is recorded in microvolts of the output's move, the unit of its limit. The loop's edges at ss_cold and 800 kHz were run at reltol 1e-5.
     - Design notes, Solver settings.
   * - DC13
     - minor
     - The loaded points left charge on the 47 uF, which drove about 1 mA through the receiver in the DC windows.
     - The DC block's return follows the block's own voltage, and each current step is driven for the receiver's measured L/R.
     - ``loop.rcv_ripple_pct``, row ``receiver_current_at_dc_points``.
   * - DC14
     - minor
     - Schematic junction areas of the multi-finger devices were twice the drawn value, and four comments were wrong at corners.
     - Drawn areas in the schematic; the range switch, ota_n's tail, the hold string and ready_hi's bias given with the figures that show them. The datasheet states that the kit models threshold mismatch only.
     - Reading; ``ps_timing`` prints the hold string's draw and the sense bias.
   * - DC15
     - serious
     - THD+N is set by the dead time's current-dependent output edge, odd harmonics 7 to 17 that meet only about 20 dB of loop gain.
     - Lowered at its cause with the real-number model, which carries the dead time with the load current.
     - ``model.thdn_pct``, pending with the model.
   * - DC16
     - serious
     - Bench sine's settings were chosen on its gain alone, and gear at reltol 1e-2 made a third harmonic that the trapezoidal method at reltol 5e-4 does not.
     - Bench sine runs on the trapezoidal method at reltol 5e-4. Against reltol 1e-4 its 1 kHz THD+N reads 14% and 30% low in the two ranges, within what one period's clock quantisation moves, with the same harmonics on top and no third harmonic of its own.
     - ``make sine-record``, recorded in the design notes.
