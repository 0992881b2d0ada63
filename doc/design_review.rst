Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits. A second reading of the plan added
cases S1 to S3, and a review of the first transistor-level cut, by reading
its netlists and testbenches and by running crossed corners, added T1 to T7.
A review of the extracted stage, by running CI again on a clean clone and
reading its netlists, loop and transfer results, added U1 to U3.
Probe runs of the finished stage outside CI, with input timing, histories
and mismatch that no testbench of CI combines, added V1 to V3.
Each entry gives the failing case, its severity, the fix or the reason for
none, and the testbench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CF closes a positive common-mode loop with a feedback factor near 0.2.
       Small CMFB pairs give each stage a common-mode gain near 5, so the loop
       gain is about +5 and the outputs run to a rail in every hold phase.
     - high
     - Each CMFB acts through an NMOS and a level-shifted PMOS common-mode
       pair, 1.5 times the stage 1 input current and equal to the stage 2
       current, with sense capacitors of six units, so it acts with more
       than 0.65 of its stage's input gm and the loop gain is about 0.2.
     - Row cm_loop_gain (loop testbench, common-mode break at the amplifier
       inputs) and row cm_phase_margin with the CF path closed.
   * - R2
     - Square MIM cells drawn for 0.25 pF and 0.125 pF do not scale with the
       kit's edge term, which gives 21 mV of residue error at the outer codes.
     - high
     - Every signal capacitor is made of one 0.125 pF unit cell: CS eight,
       CF two, each CDAC line one, each a separate instance.
     - Rows function_tt and function (transfer testbench, outer codes).
   * - R3
     - A flash that resets at the clock edge flips a CDAC unit while the
       residue is still being held, a 1 V step of the target residue.
     - high
     - The code may change only within 0.5 ns after the clock falls. The
       CDAC latches it as phi2 rises and holds it until phi2 falls, and
       stage_ctrl registers the latched code at the clock rise, before the
       latch opens.
     - Transfer testbench, which drives the complement code from each clock
       rise to 0.5 ns after the next fall, and reads the residue as the
       next stage holds it. Test test_code_is_valid_only_in_its_window.
       Row logic_bench, whose testbench drives the complement code the same
       way and checks the code of all seven levels.
   * - R4
     - With only the outputs shorted in phi1, stage 1 runs open loop on its
       offset and stage 2 drives about 1 mA through the short.
     - high
     - The stage 1 outputs are shorted in phi1 as well.
     - Project rows clgain_power_img and clgain_power_mon, the power of each
       mismatch sample.
   * - R5
     - Ties of 1 Tohm are no stronger than the simulator's gmin, so the
       frozen operating point of a capacitor-held node drifts by up to 0.7 V.
     - high
     - The held nodes are tied through 1 GH inductors to sources that follow
       their coupled node for DC, offset by the transient difference. The
       summing nodes follow only the differential output, because a
       common-mode tie of unity gain closes a positive loop and the
       operating point jumps. The testbench fails where a tied or observed
       node lies more than 1 mV from its transient value.
     - Loop testbench (figure op_error_mv), tests in tests/test_loop.py on a
       loop with a known return ratio.
   * - R6
     - The DC gain was taken at an unstated residue, where it is best. At
       1.7 V with each output 0.5 V from its common mode it is lower.
     - medium
     - Operating points at -1 V, 0 and +1 V of residue, the worst reported.
     - Rows dc_gain and phase_margin (loop testbench).
   * - R7
     - The summing node carries about 0.45 pF, so the feedback factor is
       about 0.10 and an assumed 0.11 overstates the gain by 0.9 dB.
     - medium
     - The feedback factor is measured at the frozen hold state as the return
       ratio over the amplifier's own gain, gate loading included.
     - Loop testbench (figure beta), test_feedback_factor_of_the_known_network.
   * - R8
     - Opening the top-plate switch freezes kT over the whole summing-node
       capacitance, not over CS, which puts the noise estimate at its limit.
     - medium
     - The track-state noise is scaled by the summing-node capacitance over
       CS, taken from the measured feedback factor.
     - Noise testbench (stretch row noise).
   * - R9
     - The start-up count left out the PMOS gate on the refreshed node and the
       bias start, and a long supply ramp would hide both.
     - medium
     - Refresh capacitor of one third of CLS (CLS1's since made equal to
       it, see T1), a preset while reset is
       asserted, a fixed 200 ns ramp with cycles counted from its start, and
       every other testbench measuring after cycle 30. The preset sets both
       plates of CLS1 and the PMOS-gate plate of every other level shift from
       the references. It leaves the CMFB sense capacitors on their normal
       refresh, because pinning the CMFB control nodes opens the common-mode
       loops and the stages run to the rails.
     - Rows startup_level_shift and startup_residue (startup testbench),
       and project row bias_startup (the bias generator alone from a
       100 us and a 200 ns ramp, at every corner).
   * - R10
     - A 4:1 mode change moves every level shift by 0.1 to 0.2 V, and no
       testbench changed the mode.
     - medium
     - stage_ctrl presets the level shifts for four cycles after each mode
       change and holds ready low for 40. The modeswitch testbench changes
       the mode both ways.
     - Row logic_bench (the logic testbench around the real-number model
       checks the four cycles of preset and the 40 of ready after reset and
       after each applied change), and project rows modeswitch_cycles and
       modeswitch_wrong (the modeswitch testbench on transistors, with
       stage_ctrl in the circuit, at every corner).
   * - R11
     - Every testbench starting discharged and running 40 cycles first made
       about 7,900 simulated cycles for CI, near 40 minutes on 8 cores.
     - medium
     - Warm-up of 30 cycles, CPU time per cycle measured on the first circuit.
     - CI wall time recorded in the README.
   * - S1
     - The drawn OTA was to be held only to DC gain. Layout capacitance at
       the cascode sources or the summing nodes lowers the phase margin and
       slows settling while the schematic rows still pass.
     - high
     - The OTA core is drawn by layout/ota.tcl, and its extraction
       (capacitance only) stands in every testbench of the models
       configuration, held to the same limits at every corner in both modes.
       The extraction found two couplings that the schematic cannot show:
       the CLS1 refresh plates took charge from the signal buses (memory),
       and gp2 beside gp1 capped the gain of stage 1 (design failures,
       layout); both routings were changed.
     - Every row of signoff/tenpull.toml on the extracted OTA, and
       signoff/ota.toml (DRC, LVS and row ota_dc_gain on the OTA alone).
   * - S2
     - After a change from monitor to imaging mode with the clock raised at
       once, ready stays high for a cycle while the amplifier still has a
       quarter of its current, and wrong residues are accepted.
     - high
     - ready is forced low while the MODE pin differs from the applied
       mode, and stays low until a whole conversion has run with the pin
       back, because a short excursion that is never applied still changes
       the clock under one hold (design failures, logic). The modeswitch
       testbench changes the clock with MODE and fails on any wrong
       residue while ready is high.
     - Row logic_bench (the logic testbench around the real-number model
       checks the held residue whenever ready is high, through changes
       both ways, one in mid-conversion and one toggled back before it is
       applied), and project row modeswitch_wrong (the modeswitch testbench
       on transistors changes the clock with MODE both ways in a hold phase
       and counts every wrong residue or code while ready is high).
   * - S3
     - The next-stage capacitor keeps the previous residue. A measured step
       that follows a conversion of the same sign was thought to start partly
       charged and settle early, hiding the slower case after an opposite
       sign.
     - medium
     - Every measured step follows a full-scale conversion of the opposite
       sign, and is measured again after one of its own sign, each against a
       2 us repeat with the same history. In the settle testbench at tt the
       same-sign predecessor turned out the slower one for this stage (12.4
       ns against 11.7 ns in imaging mode, 51.1 ns against 50.7 ns in monitor
       mode), while at ss_hot in imaging mode the falling step after an
       opposite sign was the slower (16.8 ns against 11.9 ns), so the
       testbench reports the worst of the four. The difference between
       the final values after the two predecessors is the memory of T1.
     - Settle testbench schedule, test_settle_steps_follow_both_signs.
   * - T1
     - In imaging mode the held residue depended on the previous conversion.
       At ss_cold a +1 V step ended 4.3 mV lower after a -1 V conversion
       than after a +1 V one, both after a 2 us hold, against 1 mV for 0.1%
       of the step. Monitor mode was clean.
     - high
     - Probing at the fall of phi1e in both histories found the summing-node
       reset too slow (6 ns time constant in a 45 ns phase). The reset
       switches are LVT and wider, and an LVT short joins the summing nodes
       in the sample phase (design failures, amplifier). On the extracted
       OTA a second cause appeared: the wiring of the CLS1 refresh plates
       took a charge in proportion to the residue at the end of each hold
       and gave it to CLS1 in the next sample phase. Their nmos drops no
       longer cross the signal buses, and CR1 equals CLS1 (design failures,
       layout).
     - Project row memory (settle testbench figure memory_mv) at every corner
       in both modes, test_settle_memory_of_the_worse_polarity.
   * - T2
     - The transfer schedule never put a full-scale residue after the
       opposite one, so the function rows missed the worst history.
     - high
     - Full-scale reversals both ways in the transfer schedule.
     - Rows function_tt and function,
       test_transfer_has_full_scale_after_the_opposite_full_scale.
   * - T3
     - Refresh and preset switches passing a PMOS-gate level were single
       nfets with one VSG of gate drive, and the level shifts needed 42 cycles
       at a skewed cold corner.
     - medium
     - Every refresh and preset switch of the OTA is a transmission gate.
       At the kit's fs corner the nfets passing 0.8 V stalled as well, which
       is why the NMOS-level switches got a pfet too. At fs, -20 C and 1.7 V
       a standard gate of 0.5 and 1 um still passed 0.81 V with a time
       constant near 60 ns, and the CMFB 2 level shift was still moving at
       cycle 60; the gates that pass vbn2, vctl1, vctl2 and vcmo (0.76 to
       0.85 V) now have an LVT nfet of 1/0.15.
     - Rows startup_level_shift and startup_residue at the locked corners,
       the crossed-corner sweep (``make crossed``) and its start-up rerun at
       the cold crossed corners (``--pairs startup:fs_cold_lv,...``).
   * - T4
     - The settle testbench timed a same-sign step against a repeat whose own
       predecessor was stretched too, and fell back to timing the repeat
       without saying so.
     - medium
     - Only the measured conversion is stretched, and a step that is not
       settled within its own window is given the whole window, which fails
       both settling rows.
     - Rows settle_img and settle_mon, test_settle_repeat_has_the_history_of_its_step
       and test_step_unsettled_in_its_hold_fails_its_limit.
   * - T5
     - The start-up rows judged each level shift and the residue against
       their own value at cycle 60, with nothing to show that cycle 60 was
       settled, and never against the ideal residue.
     - medium
     - The testbench fails unless cycles 50 to 60 move by less than a tenth
       of each band, and the residue must also stay within the function
       limit of its ideal value.
     - Rows startup_level_shift and startup_residue, tests in
       tests/test_post.py.
   * - T6
     - Every leaf schematic was a grid of devices joined by labels, so the
       topology could not be reviewed.
     - medium
     - Every leaf is drawn as a circuit with mirrored halves and wires. The
       netlists of ota, sampler and bias matched their previous ones in
       netgen ("Circuits match uniquely") before the switch changes of T1
       and T3. cdac (six unit slices, N side mirrored below P) and clkgen
       (the NOR pair mirrored about its feedback delays) were redrawn last,
       and their netlists are identical to the previous ones, text and
       device order alike, so the mismatch draws did not move.
     - The netgen comparisons of each redraw (198 devices in cdac and 78 in
       clkgen, "Circuits match uniquely").
   * - T7
     - The noise stretch row is missed by two times, because the CM pairs
       that R1 requires add their noise to the differential signal.
     - low
     - Broken down by device group and three attempts made (Attempts at
       the noise row). None reached the row, and none was kept. The OTA's
       thermal noise in the hold phase needs more current than the 4 mW
       limit allows, so the row is out of reach.
     - Stretch row noise, printed and not gating.
   * - U1
     - The loop testbench read the feedback factor as 0.110 to 0.187 over the
       locked corners, 0.157 at tt in imaging mode and 0.131 in monitor mode,
       against the 0.125 that CF over CF, CS and the CDAC allows. dc_gain was
       read from the same ratio.
     - high
     - The drawn OTA couples its outputs onto its own input gates by about a
       femtofarad a side, on the gate side of the break, so no break opens
       that path. Times a gain near 10,000 at 10 kHz it is a local loop
       comparable with the summing node, and the return ratio is no longer
       gain times feedback factor. The common mode at the gates was traced
       too and moved the figure by less than 2%. The feedback factor is now
       fitted over 10 to 316 kHz as the part of the return ratio that scales
       with the gain, and reads 0.107 to 0.111 at every locked corner. The
       measurement fails outside (0, 0.125]. dc_gain is the differential gain
       from the gates at 10 kHz with the gate common mode solved out by the
       common-mode run, and must agree within 1 dB with the gain of the
       current-injection run that the fit holds to the return ratio (design
       failures, testbenches).
     - Rows dc_gain and phase_margin, loop testbench figure beta,
       test_feedback_factor_with_a_coupled_second_gate,
       test_feedback_factor_above_the_bound_fails,
       test_common_mode_at_the_gates_leaves_the_gain and
       test_open_loop_gain_off_by_a_factor_of_two_fails.
   * - U2
     - function_tt rose from 2.07 mV on the schematic to 5.34 mV on the
       extracted OTA. A straight-line fit of the held residues gave an output
       offset of +4.1 mV at tt in imaging mode, so the drawn halves differed.
     - medium
     - The outputs sat at the two ends of a bus order mirrored top to bottom,
       each PMOS input gate had a different cascode bias line beside it, and
       the CMFB2 switches and the output shorts were not mirror images. Each
       p and n bus pair now swaps height at the centre line, both buses of a
       pair run equally far, and the CMFB2 switches and the shorts are
       mirrored. No twin of the signal path meets a clock, supply, bias or
       output line more than 0.15 fF differently from its counterpart, and
       the offset at tt in imaging mode is +0.04 mV (design failures,
       layout).
     - Rows function_tt and function, the transfer testbench figures
       offset_mv, gain_error_pct and deviation_mv, test_line_fit_of_a_known_line
       and test_transfer_fits_offset_and_gain.
   * - U3
     - ``.ci/run`` took 3333 to 3922 s on 8 cores against the 30 minutes CI
       aims at.
     - high
     - Every deck prints ngspice's resource usage and ``make cost`` tabulates
       it. The settle testbench runs its warm-up at the default tolerance
       until six cycles before it ends, and puts a time point every hundredth
       of a period only through the four timed holds (a maximum step of a
       hundredth of a period throughout read settle_ns up to 5.4 ns high).
       The configurations run side by side. KLU for the loop transient was
       tried and rejected, because it stopped the imaging-mode run for a
       time step too small.
     - CI wall time and the cost table in the README, tests in
       tests/test_cost.py and tests/test_schedule.py.
   * - V1
     - An input step 1 ns after the clock fall moved the held residue up
       to 0.23 V.
     - medium
     - The pin and port tables give a 5 ns hold time.
     - No row. The testbenches move the input at 5 ns.
   * - V2
     - The memory histories also differ two conversions back. The previous
       conversion alone gave 0.98 mV.
     - low
     - The datasheet and README give both histories and that figure.
     - Row memory. The probe ran outside CI.
   * - V3
     - The offset figures left out mismatch, which gave up to 57 mV at tt.
     - medium
     - They say so, and the datasheet gives the mismatch offsets.
     - No row. gain_mismatch holds the gain alone.
