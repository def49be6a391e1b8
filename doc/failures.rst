Design failures
===============

Each entry is a failure met while the charger was built, with its cause and the fix now in the design.

DPWM pulse started on the falling CLK edge
   Cause: the first pulse flip-flop was a six-NAND edge-triggered toggle with an asynchronous clear. With the real ramp reference it also started pulses at falling CLK edges, in both integration methods.
   Fix: a transmission-gate master-slave toggle. The clear forces the master to hold a zero as well as the slave, so a trip while CLK is high cannot reopen the pulse through the transparent slave once the clear is released.

DPWM code 246 missed its reset window
   Cause: every off unit's floating bottom plate still loads the ramp with about 0.58 fF, which adds an offset of about 11 LSB, and the first reference current was taken from a bench replica at exactly C_ref VREF f.
   Fix: the ramp reference's ripple error makes the ramp current about 6 % higher than C_ref VREF f, which shortens every pulse, and the reset switch was doubled to 8 um. The offset is linear in the code and leaves DNL alone. The margin is printed by the DNL bench as ``margin246_ns``.

Simulation cost of the DPWM array
   Cause: 255 unit switches, each with its own floating bottom-plate node, tripled the cost of every time step of the whole charger.
   Fix: the 2^k unit switches of bit k share the bit's bottom-plate strap, so they are one device of 2^k fingers. Each unit capacitor is still its own instance.

Whole-charger transient at a 1 ns step
   Cause: ngspice cuts the truncation tolerance (trtol) from 7 to 1 for the whole circuit when XSPICE bridges are present, so the co-simulated controller made every analog node take steps of about 1.5 ns.
   Fix: the sign-off configuration sets ``xtrtol=7``, which restores the default tolerance, and the charger's transient fell from about 8.7 s to about 2.4 s of CPU per simulated microsecond at tt.

DPWM widths under coarse steps
   Cause: with a 2 ns to 5 ns maximum step, the falling PWM edge, which the comparator sets from currents of about 1 uA, moves by up to half a step from code to code. That noise alone read as 0.4 LSB of DNL.
   Fix: the DNL bench reads each width from the rising PWM edge to the ramp's crossing of VREF, which a 4 ns step resolves on a linear ramp (within 0.05 LSB of a 0.5 ns run over codes 10 to 29). The comparator delay and its spread over the codes are printed beside it.

Co-simulation that loaded no Verilog
   Cause: a plain ngspice run of a deck whose ``sim_args`` still held ``$ROOT`` found no compiled controller, and ngspice only warned of 0 ports and went on with every controller output low.
   Fix: decks run through the sign-off command, which fills in ``$ROOT``, and the charge bench fails when the code never moves.

DPWM latch flipped under coarse steps
   Cause: with a 4 ns maximum step the pulse flip-flop sometimes started a pulse at a falling CLK edge or just after a trip. Its storage nodes hold about 2 fF, so a full swing moves less charge than ngspice's default charge tolerance of 1e-14 C and the truncation test never rejected the step in which a latch went the wrong way. A 0.2 ns run of the same cycles was clean.
   Fix: the latch enables were made non-overlapping and the clear pulls both storage nodes directly. The DNL bench, which needs the widths to a fraction of a nanosecond, also sets ``chgtol=1e-16``. In the whole-charger benches the tighter charge tolerance cost 70 % more CPU time, so they run at the default, with a 2 ns maximum step.

DPWM restarted a pulse after its own trip
   Cause: the trip's clear lasted only until the ramp reset pulled the comparator back, a loop of a few nanoseconds. The clear reached the slave through the master's NAND before it reached the master's own pull-down, so a master still holding a one reopened the pulse through the transparent slave as soon as the clear was released (seen at code 57 with CLK high).
   Fix: the clear's NOR has long pull-ups, so the clear falls fast and recovers in about 5 ns, well after both latches have taken their cleared state.

DPWM ramp stalled for tens of nanoseconds under trapezoidal integration
   Cause: at 4 ns steps, trapezoidal ringing on the ramp reference and the array's high-impedance nodes stalled the ramp for 40 to 80 ns in some cycles, which read as pulses 50 ns too long. The same cycles at 0.25 ns steps were clean, so the stall was numerical.
   Fix: gear integration in the DNL bench. A held code 146 then gives widths within 0.2 ns of the 0.25 ns run. Gear took about twice the CPU time of the trapezoidal method, so the whole-charger benches, which measure energies and pulse counts rather than sub-nanosecond widths, stay trapezoidal.

Top-plate switching of the DPWM array
   Cause: switching each bit's top plates onto the ramp through transmission gates, tried to avoid floating bottom plates, added each gate's junctions to every selected unit. The gain rose by about 10 %, and codes above about 220 no longer tripped within the period.
   Fix: the array was returned to bottom-plate switching, whose offset from the off units is linear in the code.

DPWM skips pulses at code 128
   Cause: the toggle flip-flop's master sampled its own output while CLK was low, which is when codes above about 128 trip and clear it, and a pulse that had not tripped by the next edge had already loaded the toggle, so that edge set no pulse.
   Fix: reset-then-set pulse logic. A one-shot at each rising CLK edge clears the trip latch and the pulse is NOR(one-shot, trip), so every cycle starts its pulse at the end of the one-shot and the falling edge plays no part. Bench ``hold128`` holds codes 127, 128 and 129 in the whole charger and counts every pulse, and bench ``rampcut`` cuts the ramp current for one cycle.

DPWM gain 12 % low with a 16-LSB offset
   Cause: the off units, HOLD's ripple and the comparator delay were outside the switched-capacitor reference loop, so nothing tracked them.
   Fix: a zero-code replica times a kick of charge into the ramp that cancels the code-0 load, and a full-scale replica with the same kick is locked so that it trips at the next release. Gain and offset then follow the array by construction.

Full-scale replica locked against a replica at another current
   Cause: the first lock compared the full-scale replica with the next zero-code trip, but the zero-code replica ran at 1.5 times the ramp current to leave the kick room at code 10, so the lock was off by a third of the zero-code time and the gain read 1 % low.
   Fix: the full-scale replica takes the same kick as the array and is compared with the next release.

Kick charge left on the kick source's drain
   Cause: NMOS steering let the kick node follow the ramp, so the kick source's drain kept up to 0.9 LSB of the kick at code 10.
   Fix: the kick is now a mirror output straight onto the ramp (see the next entry), whose drain is matched on both replicas.

Kick charge moved with the time step
   Cause: a latch and two inverters ended the kick from the zero-code comparator, and at a 4 ns maximum step the edge's time error times 1.5 times the ramp current moved the widths by about 3 ns from cycle to cycle, which read as DNL of 1.4 to 1.8 LSB.
   Fix: the kick is the VREF-side current of a pair that compares the zero-code replica with VREF, mirrored into the ramp, so it tapers out over a few nanoseconds with no logic edge in its path. Widths now repeat within 0.3 ns at a 4 ns step.

Replica kick switched on too late
   Cause: the full-scale replica's kick pair was switched on by the one-shot of its release and was not fully on when the one-shot ended, so the replica missed part of its kick and the gain read 0.5 % low.
   Fix: the pair is switched on at the falling CLK edge before the release, while the replica is held in reset.

Parity ripple on VBP
   Cause: the full-scale replica's drain ramps over two cycles, and its overlap capacitance moved VBP differently in alternate cycles, so alternate pulses differed by about 0.15 % of their width.
   Fix: about 50 pF of PMOS gate capacitance on VBP, which holds the ripple under 0.03 %.

Toggle flip-flop raced through both latches
   Cause: the parity flip-flop took its clock and its inverse from an inverter, and in the skew both latches were open, so a toggle was lost in some cycles and the charge pump ran for a whole period.
   Fix: non-overlapping latch enables from a cross-coupled NOR pair, and about 8 fF of gate on each storage node so that a coarse time step cannot flip it unseen.

Pulse at PD release
   Cause: PD held the one-shot high, so its fall at PD release started a pulse away from any clock edge.
   Fix: PD sets the trip latch and only a one-shot from CLK clears it.

Early trips under trapezoidal integration
   Cause: with floating bottom plates and the trapezoidal method at 4 ns steps, the ramp reached VREF 16 ns after its release in some cycles. Grounding every bottom plate during reset removed most of it, but the trapezoidal method still gave an occasional early trip and took about twice the Newton iterations of gear in the whole charger.
   Fix: the whole-charger and DPWM benches run gear integration, which was also the faster method there.

Tripped state held on the ramp moved VBP
   Cause: the first race-free DPWM held the trip on the array itself, with the ramp reset only by the one-shot. Every ramp then rose to VDD after its trip, the ramp sources (12/8 um halves) went into triode, and their channel charge moved VBP by 1.6 mV while the full-scale replica sat at VDD in its check cycles. Odd and even codes differed by up to 1.9 LSB above code 140 (``dnl_lsb`` 1.86 at code 240, whole DNL bench at tt by hand).
   Fix: the trip charges a hold node that only the one-shot clears, and the array is reset as soon as the trip is held, so the sources stay in saturation. The same DNL bench then read 0.41 LSB with every duty error within 0.06 LSB.

Reset switches on the bottom plates cost DNL at the carries
   Cause: a second switch on every bit, grounding its plate during the reset, added a junction to each of the small bits that the big bits share among 32 units. The carries at multiples of 8 read 0.3 to 0.47 LSB. Gating the select switches with the reset instead took 48 more devices and 40 % more CPU in the DNL bench.
   Fix: neither. The select lines move only inside the one-shot, while the ramp and every plate sit at ground, and an off plate follows the ramp back to ground at every reset.

DPWM widths moved with the time step
   Cause: against a 0.25 ns reference run over codes 120 to 135 and 240 to 246 at tt, the DNL bench at its 4 ns step read widths up to 0.42 LSB off. Three terms added up: the 8 um reset switch's charge injection at the release, the kick's taper integrated at 4 ns, and the width read from the saved PWM edge, which can sit half a step off.
   Fix: a 1 um reset switch (the hold node leaves it tens of nanoseconds to clear the ramp), a bench source with a breakpoint every nanosecond for the first 65 ns of each cycle, and widths read from the rising CLK edge to the ramp's crossing, extrapolated from a line through 0.8 to 0.97 of VREF. The bench's widths then agree with the reference within 0.05 LSB at tt.

Ramp crossing read through the reset
   Cause: once the array resets right after the trip, the first saved point above VREF can already hold the reset, and interpolating across it read up to 9 ns late (``dnl_lsb`` 2.3 at code 219 by hand). A 10 ns maximum step moved DNL to 3.9 LSB the same way.
   Fix: the line through the ramp's points below VREF (above), and the 4 ns step.

Model check fails on narrow multi-finger switches
   Cause: the kit's nfet_01v8 model stops with a fatal parameter check at the ss corner for 0.42 um fingers from four fingers up.
   Fix: wide array switches are repeated pairs of fingers.

Crossover reads high codes low
   Cause: the sensor's output carried about +0.14 uA that flowed only while the high side was on, and a continuous comparator watched a peak that lasts 86 ns at code 246.
   Fix: cascodes on the pair's drains cut the duty-dependent offset to +0.026 uA at tt, and a comparator clocked at the rising edge reads the held peak at every code. Code 230 is not judged again yet.

DPWM gain moves with mismatch (open)
   Cause: the array's ramp source, the full-scale replica's source and their kick mirrors are separate devices, and their mismatch moves the array's gain against the replica's by about 1.4 % for one sigma: over tt's five samples the duty error reads -1.9 to -0.2 LSB at code 10, -4.8 to +1.8 at code 128 and -7.6 to +3.1 at code 246 (a 26 us run of the DPWM and its reference holding codes 10, 128 and 246, not a configured bench).
   Attempts: (1) series-stacked ramp sources broke the code-0 cancellation and were taken out; (2) kick mirrors of 2/1 um instead of 1/0.5 um took sigma at code 246 from 3.9 to 3.4 LSB and at code 10 from 0.64 to 0.33 LSB, so the kick is not the main term; (3) ramp-source halves of four times the area (24/16 um) took sigma to 1.06 LSB at code 128 and 2.4 LSB at code 246, but the first pulse after PD release grew to 70 LSB because the preset no longer matched the larger sources. None is in the design; the DPWM in the charger is the one the whole-charger runs use.
   Fix: open. Sources of about 25 times the area, with the preset retuned, are the next step; listed in ``signoff/pending``.

Shortest DPWM steps short at ff_hot (open)
   Cause: not found. At ff_hot the steps from code 10 to 14 come out 0.2 to 0.6 LSB short, so the DNL read 0.445 to 0.613 LSB over ff_hot's five samples in the CI run of 8c02cfa, the worst at code 11 in every one (-0.47 LSB at code 11 without mismatch, in a 40 us copy of that run's deck for codes 10 to 29, with the LSB taken as 1/256 of the period). Code 10 trips about 39 ns after the one-shot, a few nanoseconds after the kick ends, so the kick's end is the suspect.
   Attempts, each with signoff sim of the DNL bench on a copy of the configuration: (1) a kick of three times the ramp current (six mirror outputs and six source halves on the zero-code replica, and six outputs on the full-scale replica's kick), so that the kick ends about twice as early: code 11's step without mismatch went to -0.20 LSB and the DNL over ff_hot's five samples to 0.163 to 0.425 LSB, but the LSB spread over those samples from 4.000 to 4.012 ns to 3.903 to 4.049 ns, so the duty error at code 246 read -7.08 to +2.50 LSB and one sample's code-246 margin 24.5 ns; (2) twice the ramp current: DNL 0.146 to 0.303 LSB at ff_hot and 0.113 to 0.164 LSB at tt, but at tt the duty error at code 128 read -2.10 to +2.82 LSB (two of five samples outside 2 LSB), at code 246 -2.65 to +3.51 LSB (four outside) and the code-246 margin 18.9 ns in one sample, against -1.95 to +0.67, -2.42 to +1.73 and 25.8 to 42.0 ns with the kick at 1.5 times; (3) kick mirror devices of 0.5/0.25 um instead of 1/0.5 um, for a faster turn-off: code 11's step without mismatch went to -0.60 LSB, worse, so the mirror's speed is not the cause. None is in the design; the kick stays at 1.5 times the ramp current.
   Fix: open. Listed in ``signoff/pending``.

DNL bench's 6 ns step read the top codes short at ss_hot
   Cause: a 6 ns maximum step with a breakpoint every 2 ns through the release and the kick passed the 0.25 ns reference check at tt and ff_hot (0.066 and 0.037 LSB) and took 20 % fewer iterations, but in the CI run of 2ab0750 ss_hot sample 1 read a DNL of 0.774 LSB at code 245, with the steps from code 243 to 246 short. Copies of that sample's deck read 0.469 LSB with the 4 ns step and 1 ns guide and 0.473 LSB with a 2 ns step, so the coarser step was 0.3 LSB off at the top codes of that corner, which the check did not cover.
   Fix: the DNL bench keeps the 4 ns step and the 1 ns guide.

Code-246 pulses alternate while the ramp reference settles at ss_cold (open)
   Cause: not found. In the stability bench at ss_cold (signoff sim by hand), which holds code 246 from the release, every other pulse up to about 38 us was not tripped before the next rising edge (990 ns) and the ones between ran 525 to 585 ns, far short of the settled 962 ns; the widths then converged over about 30 us. The ramp current starts low at ss_cold (the preset sets VBP about 20 % short of lock there, as the first pulses of win16 show), so code 246 does not trip at first, but why the pulse after an untripped one is short is not known. A charge starts at code 10, where this cannot happen, but a window or restart at a high START_CODE at ss_cold can meet it.
   Fix: open. It keeps the stability bench from reading the ramp reference's margin at ss_cold (``loop_stability`` in ``signoff/pending``).

Big segment not enabled in the N_ch = 16 window
   Cause: the window preset, not the sensor. It put the reservoir where both segments track, but only the small segment runs until the segment latch sets, at the earliest 8 cycles after the first pulse. On the small segment's 18 ohm the inductor current fell from the tracking 2.2 mA to 0.5 to 1.3 mA (tt, CI run of 60b04e7), so the sensor read about 1 mW, below the crossover, and the tank then took the small segment's RC of about 90 us to come back. A stage-alone calibration (benches/tankcal.sp at every corner) shows the stage's own SW level within 1.2 mV of code/256 of the supply, so the rest of the offset is the DPWM's width error (-0.4 LSB at tt, -1 LSB at ff_hot, and at the ss corners the ramp reference still settling).
   Fix: the tracking preset clamps the reservoir on a target that follows SEG, with each corner's fitted tank resistance for the segments that run and its measured DPWM width error, through the segment decision, and lets go about 1.4 us after SEG rises. The first try let go at a fixed 17 us, before the flip (it came 2 to 3 us later than the latch hold's end), and the current then rose to 4.1 mA and the settle read +41 to +55 %.

Crossover above 1.5 mW in two mismatch samples (open)
   Cause: the chopper covers the input pair only, not the sense FET, its replica chain or the bias sinks. The output offset is about 1 mV at SNS for one sigma (tt_mm, 30 sensors), against a three-sigma target of 0.7 mV.
   Fix: open. Listed in ``signoff/pending``.

Stray DPWM pulse from a falling CLK edge
   Cause: in win16 at ff_hot with the segment-following preset, the code-126 pulse tripped at 18.992 us and PWM rose again at 19.001 us, 8 ns after the trip, and stayed high until the next one-shot. The nodes were not saved, but the review of the repaired charger showed the same class in the DNL bench: the trip latch's node flipped within one 0.4 ns step with nothing driving it, and the pulse was NOR(one-shot, latch), so the flip opened a whole pulse.
   Fix: the DPWM holds no latch. The trip is held on a capacitor that only the one-shot clears, and the pulse is NOR(one-shot, hold), so an upset can end a pulse but never start one.

Big segment enabled during start-up
   Cause: from its discharged start the averager overshot to about 1.6 V for roughly 15 us after the first pulses, and the segment latch was released at wake.
   Fix: power-down presets the averager to VDD/3, next to V_r, and the controller holds the latch's set input for eight falling edges after the first pulse.

Clocked comparator decided inside one time step
   Cause: a crossover latch that resolved in 0.3 ns was decided within one 0.4 to 0.5 ns step of the whole-charger run and read about 80 mV high.
   Fix: a long tail and 40 fF on each pair drain slow the decision to 5 to 7 ns, and the averager's share is delayed to about 15 ns after the edge.

Averager preset gate read Pc low
   Cause: a 2/4 um gate that joined the preset units lagged during the share, so Pc read about 4 % low at tt.
   Fix: an 8/16 um gate.

Cascodes cut the sensor loop's margin
   Cause: the pair's cascodes added a pole, and the margin fell to 38.9 degrees at tt.
   Fix: 150 fF at d1 instead of 75 fF.

Clock monitor dropped its output after the first edge at ff_hot
   Cause: with the middle delay stage at L = 4 um the first refresh reached only 0.82 V.
   Fix: L = 8 um gives a 3.4 ns refresh pulse at ff_hot.

SW rises above the supply after a clock stop (open)
   Cause: when the monitor opens both switches, 21 to 31 mA of reverse inductor current returns to PVDD through the high side's drain junction for about 2 us, and SW reaches 2.5 to 2.8 V.
   Fix: open. A low-side turn-off that waits for the current to reach zero is the candidate.

Contacts outside li on the stage's switch strips
   Cause: the contacts covered the whole source and drain strip, past a short li piece.
   Fix: the li strip covers the full span of contacts.

Big segment drawn 3.4 % too wide
   Cause: a mirrored 20, sense, 20 order gave 30 big units.
   Fix: 19 units on the right, which leaves the big centroid 2.2 um off the small one.

Too few channel tracks in the stage layout
   Cause: a 0.6 um pitch and wide keep-outs left 29 tracks for 31 nets.
   Fix: 0.5 um pitch and a 0.6 um keep-out.

Extracted stage slowed the charger
   Cause: Magic extracts the stage's 612 fingers as devices, against 61 in the schematic. Probes of 12 us of the whole charger at tt took 677 s with the extracted stage, and stage16 took 542 s at tt against 61 s on a merged copy.
   Fix: scripts/merge_fingers.py merges parallel fingers with the same nets, model and length into one device of the summed width and fingers (never m=), and every bench simulates that netlist (63 devices, every capacitor of Magic's kept). The kit's models give each device five fixed 50 ohm body resistors that do not scale with nf, so the merged stage reads stage16 0.10 points lower at tt than Magic's netlist (96.07 against 96.17 %), as the schematic's single devices do.

KLU stalls the whole charger in power-down
   Cause: with KLU, the whole charger took about 40 Newton iterations a time point in power-down and 11 from PD release to the driver enable, against 2 and 4 with the default sparse solver (10 us probes of hold128 at tt, ``rusage``). Cutting the sensor's SNS port from the stage, or a 1 Mohm from SNS to VDD, brought KLU under 3 in power-down, so the stall comes from the solver on the nodes that power-down parks at VDD, where every device has zero drain-source voltage. Once the stage switched, both solvers took the same 4.4 iterations a point and gave code-127 pulse widths within 0.04 ns.
   Fix: the whole-charger benches ran on the default solver until the DPWM lost its latches. On the lean DPWM KLU took 0.7 % more iterations than the default solver over a 20 us probe of win16 at tt that holds 1.2 us of power-down, and halved the factor and solve time, so the benches run on KLU again.

Larger maximum step gave a runt high-side pulse
   Cause: at a 5 ns maximum step the whole charger drove the small high-side gate to 0 V for 0.6 ns at the driver enable, 4 ns after the code-127 pulse had ended; at 2 ns the gate stays above 1.79 V there (hold128 probe at tt, 10 us). The step would have cut the run's CPU by about 13 %. The same race is real at the ss corners at 2 ns (next entry).
   Fix: the benches kept the 2 ns step until the driver enable passed a latch open only while PWM is low (next entry). With that latch and the lean DPWM, the whole-charger benches run at a 5 ns step: 121 us of win16 at tt gave the same pulse count at every code, widths within 0.26 ns rms and the window within 0.03 points of the 2 ns, 1 fC run.

Runt high-side pulse at the driver enable
   Cause: the controller enables the drivers at a falling CLK edge, and with the code at 127 the pulse at ss_cold and ss_hot runs about 7 ns past that edge (507 ns from 12 ns after the rising edge), so the stage saw EN rise inside a pulse and switched a 14 ns runt: hold128 counted 17 pulses at code 127 (signoff sim at ss_cold and ss_hot, before the fix). A wake at code 10 never meets it; CLK coming back after a stop at a high code would.
   Fix: the enable passes a kit latch that is open only while PWM is low, and an AND with the request lets a disable through at once.

Device bypass moved the pulse widths
   Cause: ``.options bypass=1`` cut the load time by 37 % but shortened the code-127 high-side pulses from 495.6 to 457.8 ns (hold128 probe at tt), and with KLU it more than doubled the Newton iterations.
   Fix: not used.

Gate-level controller enables the drivers early
   Cause: a numerical artifact of the kit's flip-flops at ngspice's default time-step tolerance (trtol = 7), not the netlist. In the control-power bench the synthesised controller, simulated as kit-cell transistors, enabled the drivers 2.3 to 2.8 us after PD release on an earlier design and 3.3 us on this one, where the RTL takes 5.8 us. By hand, the controller alone at the default tolerance let the second stage of the release synchroniser take the first stage's new output at the same clock edge (at a 2 ns step), or the wake counter jump from 0 to 3 (at 20 ns), with flip-flop outputs moving before their clock crossed half supply; at trtol = 1 the sequence matched the RTL edge for edge. The netlist in Icarus with the kit's functional models matched the RTL up to 20 us. The control-power figure of the earlier benches (68.9 uW) was read with the charger mis-sequenced this way.
   Fix: the control-power bench runs the charger with the co-simulated controller and the synthesised controller alone at trtol = 1, and compares every controller output's edges with the RTL's (``gl_edge_mismatches``, 0 at tt by hand, 19 edges within 1.0 to 1.4 ns). The kit latch that holds the driver enable still runs at the default tolerance in every whole-charger bench (``enable_latch_upset`` in ``signoff/pending``).

Default charge tolerance gave stray DPWM pulses
   Cause: at ngspice's default charge tolerance (10 fC) instead of 1 fC, the DNL bench at tt without mismatch counted 21 stray pulses, and the code-129 pulses of the whole charger moved by 1 to 3 ns at ss_cold. The LSB unit's bottom plate holds about 15 fC, so a 10 fC tolerance no longer bounded the latches' integration error.
   Fix: the DPWM without latches runs at the default tolerance. The DNL bench counts no stray pulse at any corner without mismatch, and the whole-charger benches run at the default tolerance too.

Trapezoidal integration glitched the high-side gate
   Cause: with the trapezoidal method at the 2 ns step, the small high-side gate fell below half supply for a fraction of a nanosecond in the middle of a code-127 cycle at ff_hot, so hold128 counted a stray pulse (full-length hold128 at every corner; tt, ss_cold and ss_hot were clean). At a 4 ns step the same method gave such glitches at tt and ff_hot. Gear at 2 ns gives none at any corner.
   Fix: the whole-charger benches keep gear.

Sign-off run time (open)
   Cause: the first whole sign-off run took about 116 minutes on 8 cores, most of it in the N_ch = 64 window and the DNL runs, and the repaired DPWM and its ramp reference then needed the gear method, the 1 fC charge tolerance and the 2 ns step, so that the whole charger cost about 17 s of CPU per simulated microsecond once the stage switched and about 100 s for power-down and the wake. Six attempts on the solver settings are recorded above: the default solver instead of KLU (kept then); a 5 ns maximum step (a runt pulse); device bypass (pulse widths moved); the default charge tolerance (stray DPWM pulses); the trapezoidal method at 2 ns and at 4 ns (stray high-side glitches). With the DPWM and ramp reference rebuilt without latches (99 and 112 devices), KLU, the default tolerance and a 5 ns step became usable and every bench runs at full length, but the whole sign-off still sums to about 600 CPU-minutes: dnl, win64 and win16 take about 400 of them. The gate-level control-power run alone took 45 minutes for 31 us at about 87 s of CPU per us (over its first 6 us KLU, and KLU with gear and a 5 ns step, were slower than the default solver, gear at a 5 ns step was 4 % faster, and the trapezoidal method at 5 ns 25 % faster, but that method gave high-side glitches in the whole-charger benches at 4 ns), and since signoff starts the runs in the order of the rows it started about 70 minutes into the run, so the run ended near CI's two hours.
   Fix: open. The control-power bench reads its cycles from 8.5 us instead of after the big segment joins (the VDD pin feeds no part of the stage), and the stage's configuration runs beside the charger's. With ten cycles (a 19 us run) and the crossover benches stopping crawling runs at 8 minutes, the CI run of 8c02cfa took 6505 s and about 680 CPU-minutes, and the control-power run, started about 67 minutes in, ended it 40 minutes later. A five-cycle control-power window (a 14 us run) was tried by hand but its run took over 33 minutes alone, longer than the 19 us run's 30, so it was not kept. Then the control power was taken in two runs (the charger with the co-simulated controller, and the synthesised controller alone, 8.5 CPU-minutes together), the crossover benches moved to the Sparse solver, under which no run crawls (next entry), and the DNL bench for that run to a 6 ns step with a 2 ns guide (141 CPU-minutes for its 20 runs against 207, but taken out again, next entries): the CI run of 2ab0750 took 4198 s and about 520 CPU-minutes, and the CI run of c9d0612, with the DNL bench back on its 4 ns step, 4050 s and about 500. The wall time is now set by the whole charge (42 minutes, started when the first N_ch = 16 window ended) and the N_ch = 64 windows. The per-bench CPU-minutes of that run are in the README, and ``ci_time`` in ``signoff/pending`` holds the miss.

Sensor crawls at the hot corners with the extracted stage
   Cause: with the KLU solver, Newton reached its iteration limit on every step over about 0.5 ns once the sensor's loop was parked after the first falling PWM edge. The step was cut by 8, doubled again and failed again, so a copy of ss_hot sample 1 took 106,718 iterations for 3,025 points up to 2.3 us, where sample 2 took 5,743 for 1,563, and the loop nodes wandered by about 0.5 mV from step to step. Which runs crawled hung on small details of the deck: 10 fF on the pair drains ended sample 1 but made sample 2 crawl, and the aF couplings from SW switched it on and off. The crossover80 stop at ss_cold (time step too small at 43 ns, in power-down) had the same source. Why KLU stalls there was not found. With the Sparse solver and the same tolerances, sample 1 takes 5,238 iterations for 1,541 points.
   Fix: the crossover benches use the Sparse solver with gear (benches/crossover_setup.sp). By hand with signoff sim, every run of crossover (five samples a corner), crossover80 and crossover230 ended at every corner, in 94 to 145 s with two runs side by side. Where the KLU runs of the CI run of 8c02cfa ended, the figures agree to 0.0005 mW, except ss_cold sample 3, which flips one clock cycle earlier (33.5 against 34.5 us, 1.358 against 1.390 mW); the two solvers keep that difference at reltol=1e-4, so that decision is marginal. The crawl had hidden two misses: crossover80 reads 1.510 mW at ss_hot (open, listed in ``signoff/pending``), and crossover230 did not flip inside its ramp at ss_cold and ss_hot, where the input power reached only 1.28 mW over the ramp's last 10 us because the tank at code 230 is nearer 24 ohm than code 128's 18. crossover230 now ramps its load to 2.3 mW instead of 1.8 mW and reads 1.211, 1.314, 1.392 and 1.047 mW at tt, ss_cold, ss_hot and ff_hot (signoff sim by hand).

Driver-enable latch dropped inside one step (open)
   Cause: in 121 us of win16 at tt with the 1 fC tolerance and the 2 ns step, the kit latch that holds the driver enable while PWM is high (xenl, a dlxtn_1) dropped its output at 11.997 us inside one 0.81 ns step, with PWM high and its input steady, and that pulse ended 3 ns early. The same run with KLU, the default tolerance and a 5 ns step did not show it. It is the same class as the DPWM's latch upset: a regenerative node of a few femtofarads.
   Fix: open. The enable is to be held without a latch. Listed in ``signoff/pending``.

Stage enable fell for one cycle in the whole charge (open)
   Cause: the kit latch that holds the enable while PWM is high (xenl, a dlxtn_1). In the whole charge at tt (``charge``, N_ch = 1), the CI run of 2ab0750 saved the enable's inputs: at the falling CLK edges at 158.0 us and 256.0 us the latch's output fell from 1.8 V to 0 within about 1.3 ns while its data (the enable request), its gate (PWM), the controller's driver enable and the clock monitor's output all stayed high, and it came back only when PWM fell and opened the latch. That cut the code-160 pulse at 491 ns and one pulse of the code-246 hold, the two code steps whose width fell (``charge_width_falls``). The same run of the CI of 8c02cfa showed the first drop. A static latch with steady inputs should not flip, so this is taken for the same class as the kit flip-flops' artifact at the default time-step tolerance (Gate-level controller enables the drivers early), not shown yet.
   Fix: open. The enable is to be held without a storage cell, or the latch checked at trtol = 1 in a short copy of the charge bench around 158 us. Listed in ``signoff/pending``. The CI run of 03ffe08 showed it again at another place: at the rising PWM edge at 131.507 us, where the latch closes, its output fell with its data and clk_ok steady high, so code 134 got no pulse (rows charge_pulses_per_code and charge_width_falls).


Crossover far above 1.5 mW at N_ch = 1
   Cause: three faults of the sensor. (1) The pair's cascodes took their gate bias from VDD, so the pair left saturation once SNS fell about 0.2 V, and m3 passed its current straight into VSNS, which left it no headroom at ss_cold, where 10 mA in the small segment brings SNS within 0.1 V of VSNS. The loop then had about 33 degrees and 26 dB at 10 mA at tt (the stability bench's new 10 mA point, signoff sim on the earlier sensor) and no gain above unity at ss_cold. (2) Between pulses the loop idled m3 at 1 uA, and each pulse had to slew d1 back on the pair's 2 uA, so the first 30 to 50 ns of every pulse were not sensed. A sensor-alone deck by hand (the small high side and the sense FET at a constant current, VSNS held at VREF) read 0.58 to 0.74 of the ideal charge for 130 ns pulses against 0.88 to 0.95 for 600 ns at tt. (3) The share at the rising CLK edge split the first tens of ns of every pulse with C_s. At N_ch = 1 the crossover comes at codes near 30, with 113 to 180 ns pulses, so it read far low: the new N_ch = 1 bench read 1.74, 3.19, 2.60 and 1.53 mW at tt, ss_cold, ss_hot and ff_hot on the earlier sensor (signoff sim by hand, 80 us runs).
   Fix: cascodes in lvt with their gates on gcg, the pair's well on rep, m3 24 um wide in its own well, an NMOS and a PMOS mirror from m3 to VSNS with native cascodes in the NMOS mirror, the loop held between pulses (m3's source switch, d1 cut from the pair), and the share after each pulse, so the comparator reads V_r + Q/C_s. C_s was resized for the new law (25 units of 9.7 um instead of 10.5 um). By hand with signoff sim on the sensor before its last two changes (NMOS mirror cascodes, C_s from 9.4 to 9.7 um), the N_ch = 1 crossover read 1.366 mW at tt and 1.469 mW at ss_cold, the sensor-alone deck 0.99 to 1.03 of the ideal charge from 130 to 600 ns and 2 to 10 mA at tt, and the sensor loop 53 to 104 degrees at 10 mA at the four corners (gain 9 dB at ss_cold, 45 to 51 dB elsewhere). Attempts that were not kept: an lvt input pair (negative margin at ss_cold at low current), a standing 2 uA in the PMOS mirror (more offset at ff_hot), the PMOS mirror at L = 8 um (0.7 % less gain error, not worth its capacitance), m3's well on VDD (no gain at 10 mA at ss_cold) and m3 switched at its drain instead of its source (no change). The figures of the sign-off run are in the README. It left the crossover with mismatch at the window's edges (code 128 at ss_hot sample 4, 1.527 mW, and at ff_hot sample 1, 0.996 mW; code 230 at ff_hot, 0.932 mW) and the N_ch = 64 window at ss_hot at 69.91 % (CI run of f0a0744); see the entry on the crossover at the window's edges.

Crossover benches left out part of the VDD pin
   Cause: the crossover benches hold the stage, sensor, comparator, latch and bias alone, so the VDD power of the DPWM, the ramp reference, the clock monitor and the kit cells around the controller, 43 to 55 uW over the corners, was not in the input power. Counted, code 128 read 1.515 mW and code 80 1.558 mW at ss_hot on the earlier sensor (signoff sim by hand).
   Fix: each crossover bench runs a second deck with the left-out blocks at the same corner, sample and code, and adds their VDD power (divrise/crossover.py). The controller's own cells, about 2 uW at tt, are still not counted.

Crossover at the window's edges with mismatch
   Cause: Pc followed C_s alone, and the configuration's corners pair the MIM corner with the process corner, so a C_s unit was 14 % high at ss and 13 % low at ff_hot (a deck of one unit alone, by hand with signoff sim). The sensor also reads high at ff_hot: with VSNS held at VREF it puts about 0.24 uA onto C_avg with no sense current, against 0.07 to 0.12 uA at the other corners (a sensor-alone deck by hand). The lvt output mirrors (1:1, units of 32 and 128 um2, whose threshold spread per area is 1.6 and 1.9 times the standard devices') widened the samples' spread, and drew m3's current from VDD twice. In the CI run of f0a0744 code 128 read 1.429 to 1.527 mW at ss_hot and 0.996 to 1.094 mW at ff_hot over five samples, and code 230 0.932 mW at ff_hot.
   Fix: a leak of high-resistance poly, 1.21 Mohm from VSNS to VSS, takes a third of the threshold current and C_s the rest (25 units of 8.01 um). The leak's current at VREF is 8 % low at ss_cold, 14 % low at ss_hot and 12 % high at ff_hot, opposite to C_s, so Pc moves less over the corners. The NMOS mirror now divides by four (lvt units of 64 um2) and the PMOS mirror multiplies by four (standard threshold, units of 128 um2), so VDD carries m3's current 1.25 times. Three attempts, by hand with signoff sim: (1) the leak sized for the old threshold with lvt mirrors of 1:4 in units of 16 and 64 um2: code 128 read 0.985 to 1.169 mW at ff_hot and 1.251 to 1.392 at ss_hot, and the N_ch = 64 window 70.75 % at ss_hot; (2) the PMOS mirror in standard threshold with units of 128 um2 and the NMOS units at 32 um2: 1.024 to 1.376 mW over every corner and sample at code 128; (3) the NMOS units at 64 um2 and Pc 3 % higher, to sit between the band's edges (the same figures in the CI run of 03ffe08): code 128 reads 1.208 to 1.319, 1.242 to 1.375, 1.285 to 1.359 and 1.058 to 1.169 mW at tt, ss_cold, ss_hot and ff_hot, code 80 1.149 to 1.324, code 230 1.156 to 1.368 and N_ch = 1 1.151 to 1.351 mW over the corners, and the sensor loop at 10 mA 53 to 88 degrees. The standard-threshold PMOS mirror at full current had left the NMOS mirror's cascode without headroom at ss_cold (previous entry); at a quarter of the current the sensor-alone deck reads N_s = 243.4 at 10 mA at ss_cold against 244.6 with the lvt mirror. The crossover benches read the flip at whole cycles, about 0.03 mW apart at the held codes and 0.1 mW at N_ch = 1.
