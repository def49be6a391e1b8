Design review
=============

The plan was read against the specification before any circuit existed, in passes that each hunted one kind of fault: ordinary operation, limits and mode changes, and the budgets. A later pass simulated single devices and a stand-in stage, and a second reading of the plan added three cases (S1 to S3). Every fix below is in the design. The last column names the test or run in this project that covers the case and says where it stands, with the figures of the sign-off run of the first-cut commit on a fresh clone, from the schematic netlists. A run named here is a bench of ``signoff/divrise.toml`` or a test under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - 1
     - DPWM bits drawn as single MIM instances of 2^k unit area keep the kit's edge term once, so bit 7 is short of 128 units. DNL reaches -2.7 LSB at the slow corners, and a single-instance reference capacitor leaves code 246 untripped.
     - Blocks DNL and the charge
     - Bit k is 2^k instances of one unit with 2^k unit switches, and the reference capacitor is 256 instances of the same unit.
     - Bench ``dnl`` (row ``dpwm_dnl``, every corner, five mismatch samples), which also prints ``margin246_ns`` (row ``dnl_margin246``). State: DNL 0.12 to 0.49 LSB with mismatch at tt, ss_cold and ss_hot, margin 44 to 102 ns. Open at ff_hot, where pulses end before the ramp reaches VREF.
   * - 2
     - The code changed on the rising CLK edge that also closes the DPWM's code latch, so the latch could take a mix of old and new bits (code 255 or 0 at the 127 to 128 step).
     - Blocks the windows and the rule that the code never skips or falls
     - Code and SEG_EN change on the falling edge, and the code latch is transparent only while the array is in reset.
     - Bench ``charge``: rows ``charge_pulses_per_code`` and ``charge_width_falls``. State: open. Codes 30 and 38 got two pulses and code 211 none, and one width step fell, from stray and skipped DPWM pulses (Design failures, "DPWM skips pulses at code 128").
   * - 3
     - An adc_bridge with its default band hands Icarus two rising edges for each clock edge, so the code would rise twice per cycle and the wake would run at half length.
     - Breaks verification
     - Every adc_bridge has in_low equal to in_high at VDD/2, and every dac_bridge drives the corner's VDD.
     - Bench ``charge``: rows ``charge_pulses_per_code`` and ``charge_done_cycles`` (DONE at wake plus 236 N_ch cycles). State: DONE rose exactly 236 cycles after wake at N_ch = 1 (met). The pulse count per code is open, as for finding 2.
   * - 4
     - Crossover at 1.62 V with low MIM capacitance, and with mismatch at ff_hot. Pc moved with VDD times C_s, the sense V_DS is only about 15 mV, and a one-sided sensor missed the negative part of the current.
     - Blocks the crossover row
     - C_s is discharged to a buffered fraction of VDD, the loop offset is held by large input devices, and a standing bias with a matched sink makes the sensor two-sided.
     - Bench ``crossover`` at code 128 with the inductor current negative in part of every cycle (row ``crossover``, every corner, five samples; ``il_min`` is printed). State: 1.04 to 1.56 mW over the corners with five mismatch samples each, with the current negative in part of every cycle. Open: two samples exceed 1.5 mW.
   * - 5
     - PD released after a PD that cut a code-200 pulse, and any release at ss_cold. The first pulse was 11 to 200 LSB long and the big segment latched on at code 10, while the release figure still read 8 us.
     - Blocks the release row and its verification
     - Bias, iref and phasegen start directly from PD. PD resets the array, clears the pulse latch, discharges the averager and precharges the iref hold node. The latch's S is released only at wake.
     - Bench ``release`` counts only a pulse within 1 LSB of the settled code-10 width (row ``pd_release``). Bench ``release_cut`` cuts a code-200 pulse and releases again (row ``release_after_cut``). State: release in 6.0 us at every corner, first pulse valid (met). After a cut code-200 pulse, 6.0 us at tt and ss_cold (met).
   * - 6
     - A co-simulated controller draws no supply current, so power-down current and control power would miss its cells.
     - Breaks verification
     - Both benches run the synthesised controller as kit-cell transistors.
     - Benches ``pdcurrent`` (row ``pd_current``) and ``ctrlpower`` (row ``control_power``). State: power-down current 0.22 uA at ff_hot with CLK running (met), control power 59.6 uW at tt (met).
   * - 7
     - CLK stopped, or left running after DONE without PD. With the low side on the reservoir rings out through the inductor.
     - Degrades, outside the stage's rating
     - DONE turns both switches off after the last code has held for 64 cycles. The clock monitor turns the drivers off if CLK stops.
     - Bench ``charge`` checks that both switches are off at its end (``high_gate_end``, ``low_gate_end``). The clock monitor is not built yet and is listed in ``signoff/pending``. State: both gates off at the end of the charge (met). The clock monitor is not built yet and is listed in ``signoff/pending``.
   * - 8
     - CI time. The planned windows and a swept crossover cost two to ten times the budget.
     - Breaks verification
     - Windows are preset at the first pulse and settle for three decay times, the crossover holds a code and ramps a bench load, and each bench was costed from a 20 us probe.
     - CI wall time, printed at the end of ``.ci/run``. State: open. CI takes about 90 minutes on 8 cores, over the 60-minute limit, and is listed in ``signoff/pending``.
   * - 9
     - pfet_01v8 at L = 0.15 um leaks about 42 nA/um at ff, 1.98 V, 85 C, so the 800 um high side alone would break the 2 uA power-down row.
     - Blocks the power-down row
     - Every PMOS that sees the full supply while off is pfet_01v8 at L = 0.18 um or pfet_01v8_hvt.
     - Bench ``pdcurrent`` at ff_hot with the reservoir empty and full. State: 0.22 uA empty and 0.12 uA full at ff_hot (met).
   * - 10
     - Switch resistance was budgeted at 2 and 7 ohm, while the kit gives about 3.2 and 11.7 ohm.
     - Degrades margin
     - Budget corrected.
     - Benches ``win64`` at ss_hot and ``charge``. State: the stage measures 13.8 ohm small and 3.7 ohm with both segments at tt, a little above the corrected budget, because the PMOS is at L = 0.18 um. win64 reached 78.4 % at ss_hot.
   * - 11
     - The switched-capacitor averager's output is a sawtooth whose peak, which xcomp sees, lies above the average by 1/(tau f).
     - Blocks the crossover row if not sized for
     - Pc is sized with the peak.
     - Bench ``crossover``. State: sized with the peak. See finding 4 for the figures.
   * - 12
     - With no ramp current the array never trips, so a pulse never ends and the high side stays on.
     - Blocks the release row in that case
     - A pulse that has not tripped by the next rising CLK edge is ended there and the array reset.
     - Bench ``release`` frees PD 5 ns after a rising CLK edge; bench ``dnl`` prints the code-246 margin. State: with PD freed 5 ns after a rising edge, the release is 6.0 us at every corner (met).
   * - 13
     - With one supply pin no bench can read the control power alone.
     - Breaks verification
     - PVDD and PVSS feed the stage and its drivers, VDD and VSS the rest.
     - Bench ``ctrlpower``. State: separate pins in the charger; the control power bench reads VDD alone.
   * - 14
     - At ss_cold, pfet_01v8's threshold near 1.1 V leaves an NMOS-input stage at VREF with a narrow PMOS mirror only 34 mV across its pair.
     - Degrades margin
     - Inputs at VREF use NMOS pairs with wide or lvt PMOS loads.
     - Benches ``stability`` and ``startup`` at ss_cold. State: phase margin at least 52 degrees at tt, ss_cold and ss_hot; bias start-up 0.47 to 0.56 us at every corner (met). The sensor loop has no crossing at -3 uA at ff_hot, which is open.
   * - 15
     - A charge started with the reservoir still charged pulls 61 to 106 mA back through the low side at code 10.
     - Degrades, outside the specification
     - The case is simulated and its peak current recorded. A start code taken from the reservoir voltage is later work.
     - Not covered now. Bench ``release_cut`` printed ``peak_reverse_a`` after its second release (31 mA at tt and 39 mA at ss_cold through the low side, on the earlier DPWM), but it now runs on the START_CODE = 200 build and restarts at code 200, so no bench restarts at code 10 into a charged reservoir. Listed in ``signoff/pending``.
   * - S1
     - The crossover formula assumes the pulse's whole charge is on C_avg before C_s shares it. With phases that are plain CLK halves this fails above about code 128, and at ss with high MIM capacitance Pc reaches about 1.51 mW at code 230.
     - Blocks the crossover row at high codes
     - C_s shares with C_avg in a short phase at the rising CLK edge, after the pulse has ended at every code.
     - Benches ``crossover80`` and ``crossover230`` (rows ``crossover_code80`` and ``crossover_code230``, every corner). State: met at code 80 at every corner (1.06 to 1.48 mW). Open at code 230, where the segment did not flip within the ramp at tt and ss_cold.
   * - S2
     - A clock left running in power-down switches the clock tree and the controller's flip-flops, which uses up the 0.2 uA left in the power-down budget.
     - Blocks the power-down row
     - CLK is gated by PD at the macro's input, ahead of the controller and phasegen.
     - Bench ``pdcurrent`` runs CLK at 1 MHz with the reservoir empty and full. State: met, 0.22 uA at ff_hot with CLK at 1 MHz.
   * - S3
     - With the small segment alone the tank is overdamped, with a slow time constant of about 72 us. A window that opens after 54 us still carries 47 % of the preset error, and efficiency can read about five points high.
     - Breaks verification of win64
     - The window benches preset the reservoir to the duty measured on the PWM line at that corner, run the tracking current through the inductor until the first pulse, and settle for more than three slow time constants. The 0.3-point shift check runs at every corner.
     - Benches ``win16`` and ``win64`` print ``shift_pts`` (rows ``win16_shift`` and ``win64_shift``, every corner). State: shift 0.10 and 0.06 points (N_ch = 16) at ss_cold and ss_hot; open elsewhere, where skipped DPWM pulses disturb one window and not the other.

Review of the first cut
-----------------------

The first cut was read as a design review, with single runs at the corners where it looked weakest. Its findings R1 to R9 are below, with the repair now in the design and where each stands. Figures named "signoff sim" come from ``signoff sim signoff/divrise.toml BENCH --corner CORNER`` on the schematic netlists of this commit's DPWM and ramp reference, run by hand. Bench time limits bound what CI can finish, so many rows have no CI figure yet (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Test or run, and state
   * - R1
     - The DPWM's toggle flip-flop raced with trips near the falling CLK edge, and an untripped pulse lost the next one.
     - A one-shot at each rising edge clears the trip latch, the pulse is NOR(one-shot, trip), and a pulse that has not tripped ends at the next one-shot. The falling edge plays no part.
     - Bench ``rampcut`` (rows ``rampcut_missing``, ``rampcut_stray``): at tt no edge without a pulse, no stray pulse, the cut pulse ends at the next one-shot (995 ns) and the next cycle pulses (signoff sim). Bench ``hold128`` (row ``hold128_pulses``) counts every pulse of codes 127 to 129 in the whole charger: 0 bad codes at all four corners (signoff sim), after the driver enable was made to wait for PWM low; before that, ss_cold and ss_hot counted a 14 ns runt at the enable (Design failures). ``dnl_stray_pulses``: 0 in five tt samples.
   * - R2
     - Gain 3.45 ns per code and a 16-LSB offset, so code 246 gave a duty of 0.914.
     - A zero-code replica times a kick that cancels the code-0 charge, and a full-scale replica with the same kick is locked to trip at the next release, so gain and offset follow the array.
     - Bench ``dnl`` (rows ``dnl_duty_error10``, ``dnl_duty_error128``, ``dnl_duty_error246``, ``dpwm_dnl``, ``dnl_margin246``). Without mismatch, code 10 reads 9.2 to 10.3 LSB and code 246 reads 245.8 to 246.2 LSB over the four corners (DPWM bench of the design, 24 us runs), and the whole DNL bench at tt (signoff sim with --samples 0) gives DNL 0.20 LSB, duty errors of -1.24, -0.26 and -0.92 LSB at codes 10, 128 and 246, a 37.3 ns margin at code 246 and no stray or missing pulse. With five tt mismatch samples: DNL 0.16 to 0.46 LSB in four samples and 1.1 LSB in one (a single cycle off by 4 ns), duty error at code 10 within 2 LSB, at 246 from -7.7 to +3.0 LSB, so the ramp sources' and kick mirrors' mismatch is the open part. ``charge_tt`` has no figure yet (see R4).
   * - R3
     - Window presets were undone before the first pulse, and the N_ch = 16 window opened inside a tank transient.
     - The inductor's preset lets go at the driver enable (7.0 us), at its mid-cycle value of the periodic state. The reservoir is clamped on a target that follows SEG, the corner's DPWM level at the code less the tracking drop through the corner's tank resistance for the segments that run, fitted from the stage-alone bench ``tankcal`` (stage level within 1.2 mV of code/256). The clamp holds through the segment decision and lets go about 1.4 us after SEG rises (win16) or at 17 us (win64, where SEG stays low). The window bench prints ``settle_pct``, the reservoir's rise against the ideal staircase.
     - Rows ``win16_settle``, ``win64_settle`` (within 5 %), ``win16_shift``, ``win16_segment_on``. win16 by hand on this preset: SEG high at all four corners (it never rose at tt, ss_hot and ff_hot with the old preset, because only the small segment ran while the reservoir sat where both track); shift 0.198, 0.246 and 0.238 points at tt, ss_cold and ss_hot, 0.58 at ff_hot, where a stray DPWM pulse followed the segment flip (Design failures); settle +12.9, +6.1, +10.8 and -32.7 %, not met, because the DPWM's level in the first 10 us is not yet the settled one the preset takes. win64 not run; the six-code comparison not run.
   * - R4
     - A whole sign-off took about 116 minutes and 545 CPU-minutes.
     - The whole-charger benches run on the default sparse solver: KLU took about 40 Newton iterations a point in power-down and 11 up to the driver enable, against 2 and 4. The benches keep only the vectors they measure (a run that kept every node took about 4 GB, and two runs were killed for memory). The step stays 2 ns, the charge tolerance 1 fC and the method gear, and device bypass stays off: a 5 ns step, bypass, the default charge tolerance (21 stray pulses in the DNL bench) and the trapezoidal method (a stray high-side glitch at ff_hot) each changed pulses or widths (Design failures). win16, hold128 and clkstop run to the end; charge, win64, the crossover benches, dnl and release_cut stop at 1-minute limits.
     - Not met. The whole charger costs about 17 s of CPU per simulated microsecond once the stage switches, about 1,000 accepted points and 4,600 iterations a microsecond; a third of the points fall in the 50 ns after each rising CLK edge. The README gives the CI wall time and CPU-minutes.
   * - R5
     - Crossover outside 1.0 to 1.5 mW at crossings and with mismatch, and no flip at code 230.
     - Cascoded sensor pair, four-unit replica elements, averager preset to VDD/3 in power-down, segment latch held for eight cycles after the first pulse, and a comparator clocked at the rising edge.
     - Benches ``crossover``, ``crossover80``, ``crossover230`` (signoff sim, before this DPWM): 1.36, 1.42, 1.51 and 1.16 mW at tt, ss_cold, ss_hot and ff_hot; 1.48 to 1.60 mW over ss_hot's samples. Open: Pc is about 10 % above the middle of the window.
   * - R6
     - The measurement tests let 8 of 12 planted mutations through.
     - Known-answer tests for each survivor, and ``main()`` on synthetic tables.
     - ``tests/test_measure.py``: each of the eight mutations fails at least one test (applied by hand to a scratch copy).
   * - R7
     - Fixed kit paths in the Makefile, scripts and benches.
     - Every file reaches the kit through ``$PDK_ROOT``; the Makefile passes the Liberty to Yosys.
     - ``make`` and ``.ci/run``.
   * - R8
     - The iref loop's margin left out its sampling lag.
     - The switched-capacitor loop is gone. The new loop is sampled every two cycles, so its margin is read from a step: the decay of a 1 % step in the code-246 width gives the gain per update g, and L(z) = g/(z - 1) has 90 degrees less asin(g/2) of margin.
     - Bench ``stability`` (row ``loop_stability``): g = 0.245 and 83 degrees at tt (signoff sim); the sensor loop 57 to 65 degrees over the corners, with no crossing at -3 uA at ff_hot.
   * - R9
     - At N_ch = 64 the small segment alone loses about 2 points against both segments.
     - Not yet addressed.
     - ``win64`` at every corner (CI run of 8c02cfa): 76.6, 43.8, 70.9 and 77.4 % at tt, ss_cold, ss_hot and ff_hot with the big segment off, except at ss_cold, where it joined at 18 us; the row is met at three corners and the big segment's loss at N_ch = 64 is not yet addressed.

Review of the repaired charger
------------------------------

The repaired charger was read as a design review, with shortened benches run where it looked weakest. Its blocking
findings R10 to R15 are below, with the repair now in the design and where each stands. Figures marked CI come from
the sign-off run named in the README, the others from the hand runs that ``doc/dpwm.rst`` names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Test or run, and state
   * - R10
     - A DPWM trip latch flipped within one time step with nothing driving it, and the pulse logic turned the flip into a whole stray pulse (1 cycle in 24 of the DNL bench at the default charge tolerance, and once in win16 at ff_hot).
     - No latch is left in the DPWM or its ramp reference. The trip is held on a capacitor that only the one-shot clears, the pulse is NOR(one-shot, hold), and the array is reset from the hold node, so an upset can end a pulse but never start one. Both blocks run at the default charge tolerance.
     - Rows ``dnl_stray_pulses`` (every corner, five samples), ``rampcut_stray`` and ``hold128_pulses`` (now read in win16). Fault ``pulse_from_trip`` wires the pulse gate to the comparator instead of the hold node and is caught by ``rampcut_stray`` (16 stray pulses at tt by hand). State: see ``dnl_stray_pulses`` in the README.
   * - R11
     - The trip and the one-shot raced: the comparator output fell through a 1 uA pull-down in about as long as the one-shot lasted, and the clear left the one-shot in parallel with it.
     - The one-shot clears the hold node, and the reset clears both comparator stages with switches. The hold node's pull-up is cut off during the one-shot, so a late trip is ignored and the next cycle still gets its pulse.
     - Rows ``rampcut_missing`` and ``dnl_missing_codes``. State: see the README.
   * - R12
     - The ramp reference's parity, start-up chain and kick enable, and the DPWM's code latches and select lines, were logic drawn in transistors (210 of iref's 383 devices).
     - The controller steps PAR, RUN and SLOW on the falling edge and the select register at the rising edge, inside the one-shot. DPWM and ramp reference hold 99 and 112 MOS devices. The synthesised controller carries them in the control-power and power-down benches; the control-power bench runs it alone, beside the charger with the co-simulated controller, and compares its output edges with the RTL's.
     - Rows ``control_power``, ``gatelevel_edges``, ``pd_current``, ``logic_reset`` (the reset test now counts PAR, RUN, SLOW and the select lines), ``logic_bench`` and the flow's ``flow_violations`` and ``flow_slack``. State: see the README.
   * - R13
     - Every long row cost far more than CI could hold.
     - Lean DPWM and ramp reference; MIM instead of MOS decoupling on VBP; crossover benches that hold only the stage, sensor, comparator, latch and bias, on the Sparse solver, under which no run crawls; release_cut from the START_CODE = 200 build; the pulse count of codes 127 to 129 read in win16; KLU, the default charge tolerance and a 5 ns step in the whole-charger benches; the control power taken in two runs, so that the synthesised controller's cells are not evaluated at every step of the analog blocks; no bench stopped short.
     - CI wall time and the CPU-minutes of each bench in the README. State: every row runs at full length at every corner and sample, every run ends, and the cost is over its aim (``ci_time`` in ``signoff/pending``).
   * - R14
     - The extracted stage's 612 fingers cost 8.5 times the schematic's time with the same figures.
     - Parallel fingers merged into one device each (scripts/merge_fingers.py, never m=), signed off with ``extracted`` in ``signoff/stage.toml`` and given to the stage in ``signoff/divrise.toml``.
     - ``signoff/stage.toml`` (LVS, extraction, ``stage16_eff``) and every charger bench, ``win16_eff`` on the extracted stage at every corner. Fault ``no_interlock`` now rebuilds the layout and its extraction (``make layout extracted``) before the overlap bench runs on it. State: see the README.
   * - R15
     - The charge bench ended inside the 64-cycle hold, so its switches-off rows read the hold.
     - The charge bench runs to 314 us, five cycles after both switches open at the end of the hold.
     - Rows ``charge_switches_off`` and ``charge_high_side_off``. State: see the README.

   * - R24
     - At N_ch = 1 the big segment joined at up to 3.2 mW, as the sensor lost gain at 10 mA and each pulse's first 30 to 50 ns.
     - Blocks the crossover
     - Cascodes on gcg, output mirrors, held loop, share after each pulse.
     - ``crossover_nch1``, ``sensor_margin_10ma``
   * - R25
     - The crossover benches left out about 50 uW of VDD power.
     - Reads the crossover low
     - A second deck adds the left-out VDD power; a poly leak carries a third of the threshold, offsetting the MIM corner.
     - ``crossover``, ``crossover_code80``, ``crossover_code230``
