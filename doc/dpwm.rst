DPWM, bias and phasegen
=======================

Bias (spice/bias.sp)
- Beta multiplier, K = 4, MN at W/L = 2/4, high-po resistor 0.35 x 68 um. Each output is two PMOS copies of the core device, so it carries twice the core current.
- Start-up pulls the PMOS gate line low through MST until the core conducts. The pull-up is two pfet_01v8 0.42/8 in series, because L = 20 is outside the model's bins.
- startup.sp (bias and phasegen, diode loads, PD falls at 2 us):

  corner   t_us  I(IBR) uA
  tt       0.51  1.90
  ss_cold  0.52  1.63
  ss_hot   0.52  2.23
  ff_hot   0.50  2.07

- VDD current with four diode loads is 12.4 uA at tt in an earlier run with R = 0.35 x 58 um (outputs 2.34 uA). About 2.5 uA of it is the core and start-up (4.5 uW). The rest is the delivered output current.
- PD current is 32 pA at tt and 143 pA at ff_hot.

Phasegen (spice/phasegen.sp)
- Cross-coupled NOR3 pair with PD as the third input, and a 0.42/2 delay inverter in each loop.
- Non-overlap is 2.05 ns at tt, 3.2 ns at ss_cold, 3.37 ns at ss_hot and 1.59 ns at ff_hot, with 20 fF on each output. Power is 0.48 to 0.72 uW. PD holds PH1 and PH2 below 0.25 mV.

DPWM (spice/dpwm.sp)
--------------------

The DPWM turns the 8-bit code into a pulse of code/256 of the clock period. A ramp source charges the binary array
of cap_mim_m3_1 units, selected by the controller, and a comparator at VREF ends the pulse. Both spice/dpwm.sp and
spice/iref.sp are written by scripts/gen_dpwm.py. The two blocks hold 99 and 112 MOS devices (the earlier design
held 223 and 383), and no bistable circuit. In the DNL bench at tt the two cost 520 to 673 s of ngspice analysis
time for 257.6 us over the five samples of the CI run of 8c02cfa, 2.0 to 2.6 s of CPU per simulated us beside
seven other runs (``rusage all`` at the end of the run), against the 1 s aimed at.

Pulse logic
   A one-shot of about 5 ns at each rising CLK edge (OS) clears the tripped state, holds the pulse low and resets
   the array. When the ramp crosses VREF, the comparator charges a hold node (one array unit of MIM, about 15 fF),
   and the hold node keeps the pulse low and the array in reset until the next one-shot. The pulse is
   NOR(OS, hold), so a pulse can start only where the one-shot ends and can end only at a trip or at the next
   one-shot. The hold node has no feedback, so no step of the transient can flip it, and its pull-up is cut off
   during the one-shot, so a trip that comes late is ignored and the next cycle still gets its pulse. The
   comparator's two stages are set to the untripped state by switches on the reset, not by a bias current. PD
   sets the hold node, so no pulse starts at PD release.

Why a hold node
   The review of the repaired charger asked for the tripped state to be held either on the array itself, with the
   ramp reset only by the one-shot, or in an edge-set flip-flop cleared by the trip. The first was built and run:
   with the ramp rising to VDD after every trip, the ramp sources (L = 8 um) went into triode and their channel
   charge moved VBP by 1.6 mV in the replica's check cycles, so odd and even codes differed by up to 1.9 LSB
   (whole DNL bench at tt, before this design). A flip-flop keeps its state in a regenerative latch, which is the
   failure the review found (a latch node flipped within one step with nothing driving it). The hold node keeps
   the good part of each. Its state is charge on a capacitor that nothing regenerates, and the array is reset as
   soon as the trip is held, so the sources stay in saturation.

Select lines
   The controller's select register follows the code at the rising CLK edge, so the lines settle about 1.5 ns
   after the edge, inside the one-shot, while the ramp and every bottom plate sit at ground. An off bit's plate
   follows the ramp back to ground at every reset, so it starts every ramp with no charge. Grounding switches for
   the reset were tried and taken out, because their junctions loaded the small bits and cost 0.47 LSB of DNL at
   the carries.

Offset cancellation
   At code 0 the ramp node still holds the ramp source's drain, the reset switch, the comparator input, the
   top-plate route and the off units' bottom plates, about 7 LSB of capacitance, plus the comparator delay. A
   zero-code replica (node ZR) carries the same loads without the array. From the one-shot until the replica
   crosses VREF, the VREF-side current of a pair that compares ZR with VREF is mirrored into the ramp three times,
   at 1.5 times the ramp current, the replica's own current. This kick delivers the charge that the ramp node
   holds at code 0, so the pulse width is the code's capacitance alone. ZR is reset by the one-shot alone,
   because the ramp reference's kick pair still needs it after the array has tripped.

Gain
   The ramp current comes from VBP, which the ramp reference (below) sets so that 256 units plus the kick take
   exactly one clock period.

Ramp reference (spice/iref.sp)
------------------------------

The full-scale replica is the DPWM's array with every bit on and one unit more, with the same ramp source,
fixed loads, kick and comparator. It is released at the one-shots where the controller's PAR is high and must
trip at the end of the next one-shot. Its trip is held like the array's, on a hold node that only the release
clears. A phase detector compares that trip with the end of the next one-shot and a charge pump moves VBP,
which holds 50 pF of MIM to VDD. Every term that the array and the replica share (the off-unit load, the kick,
the comparator delay) drops out of the gain, so gain and offset both follow the design at every corner.

The sequencing is the controller's, stepped at the falling CLK edge, half a period from any one-shot:

.. list-table::
   :header-rows: 1

   * - Signal
     - Function
   * - PAR
     - Cycle parity. High from the falling edge before a release to the falling edge after it. It releases the
       replica and enables the replica's kick pair
   * - RUN
     - Low for the first two falling edges after the synchroniser passes PD release. While it is low the preset
       holds VBP and the phase detector is off
   * - SLOW
     - Drops the charge pump from 2.4 uA to 0.8 uA from the sixteenth falling edge

- The phase detector's reference is the end of the one-shot in the half cycle with PAR low and CLK high. It is
  built from CLK, CLK delayed by two thirds of the one-shot (CKD, from the DPWM's delay chain) and OS, so it cannot
  glitch at the rising edge, and the early window outlasts the falling edge where PAR rises.
- Each side of the phase detector stays on for about 3 ns past the other event, so both sides pump at lock and a
  small error is never lost in the gates' dead zone.
- Until RUN rises, twenty diode-connected halves of the ramp source and a 38 uA sink from the bias preset VBP near
  its lock. From VDD the replicas would never trip.

Time step of the DNL bench
--------------------------

The DNL bench runs gear at the default charge tolerance with a 4 ns maximum step, and a bench source puts a
breakpoint every nanosecond from 5 to 65 ns after each rising CLK edge, where the release and the kick are
integrated. A width is read from the rising CLK edge to the ramp's crossing of VREF, extrapolated from a line through
the ramp's saved points between 0.8 and 0.97 of VREF. The bench was checked against a reference at a 0.25 ns maximum
step on a copy of benches/dnl.sp whose select lines hold code 119 through the settle and then step through codes
120 to 135 and 240 to 246, one code a cycle (``.tran 0.1n 33.6u 0 0.25n`` against the bench's step and guide, each
run with ``signoff sim CONFIG BENCH --corner CORNER --samples 0`` on this DPWM):

.. list-table::
   :header-rows: 1

   * - Step and guide
     - Largest width difference at tt (LSB)
     - Mean at tt (LSB)
     - Largest width difference at ff_hot (LSB)
     - Mean at ff_hot (LSB)
   * - 4 ns, breakpoints every 1 ns (the bench)
     - 0.048
     - +0.021
     - 0.068
     - +0.040
   * - 6 ns, breakpoints every 2 ns (tried)
     - 0.066
     - +0.012
     - 0.037
     - +0.023

The 6 ns step with the 2 ns guide took 20 % fewer Newton iterations over codes 10 to 49 at tt (60 us copies of the
CI run of 8c02cfa's deck) and passed the check above, so the CI run of 2ab0750 used it. In that run ss_hot sample 1
read a DNL of 0.774 LSB at code 245, with the steps from code 243 to 246 short. The same sample's deck read 0.469
LSB at code 245 with the 4 ns step and 1 ns guide and 0.473 LSB with a 2 ns step and the 1 ns guide (by hand, in
copies of that run's deck), so the 6 ns step is off by 0.3 LSB there and the bench keeps the 4 ns step. With the kick
at three times the ramp current (tried and taken out, Design failures) an 8 ns step with the 2 ns guide read 0.121
LSB off at tt. On the DPWM before, a 10 ns step read 0.155 LSB off at ff_hot, and a 4 ns step without the guide 0.35
LSB off at tt.

