Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits. A second reading of the plan added
cases S1 to S3. Each entry gives the failing case, its severity, the fix or
the reason for none, and the testbench, row or test that covers it.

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
       CDAC latches it as phi2 rises and holds it until phi2 falls.
     - Transfer testbench, which drives the complement code from each clock
       rise to 0.5 ns after the next fall, and reads the residue as the
       next stage holds it. Test test_code_is_valid_only_in_its_window.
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
     - Refresh capacitor of one third of CLS, a preset while reset is
       asserted, a fixed 200 ns ramp with cycles counted from its start, and
       every other testbench measuring after cycle 30. The preset sets both
       plates of CLS1 and the PMOS-gate plate of every other level shift from
       the references. It leaves the CMFB sense capacitors on their normal
       refresh, because pinning the CMFB control nodes opens the common-mode
       loops and the stages run to the rails.
     - Rows startup_level_shift and startup_residue (startup testbench).
       The bias start-up alone with a 100 us ramp is not built yet.
   * - R10
     - A 4:1 mode change moves every level shift by 0.1 to 0.2 V, and no
       testbench changed the mode.
     - medium
     - stage_ctrl presets the level shifts for four cycles after each mode
       change and holds ready low for 40. A modeswitch testbench changes the
       mode both ways.
     - Not built yet: stage_ctrl and the modeswitch testbench stand in the
       pending list.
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
     - The extracted OTA is to enter the settle, loop, startup and clgain
       testbenches, held to the same limits at every corner in both modes.
     - Not built yet: the drawn OTA and its configuration stand in the
       pending list with this rule.
   * - S2
     - After a change from monitor to imaging mode with the clock raised at
       once, ready stays high for a cycle while the amplifier still has a
       quarter of its current, and wrong residues are accepted.
     - high
     - ready is to be forced low while the MODE pin differs from the applied
       mode, and the modeswitch testbench is to change the clock with MODE
       and fail on any wrong residue while ready is high.
     - Not built yet: stage_ctrl and modeswitch stand in the pending list
       with this rule.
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
       testbench reports the worst of the four. At ss_cold in
       imaging mode the held residue keeps about 0.2% of the previous one
       (0.99985 V after +1 V, 0.99551 V after -1 V), which the transfer
       testbench sees as part of its error.
     - Settle testbench schedule, test_settle_steps_follow_both_signs.
