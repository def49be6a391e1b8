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
of cap_mim_m3_1 units, selected by the code, and the comparator at VREF ends the pulse. Both spice/dpwm.sp and
spice/iref.sp are written by scripts/gen_dpwm.py.

Pulse logic
   A one-shot of about 5 ns at each rising CLK edge (OS) resets the array's trip latch, and the pulse is
   NOR(OS, trip). So every cycle starts with its pulse at the end of the one-shot, the trip ends it, and a pulse
   that has not tripped is ended by the next one-shot. The falling CLK edge plays no part in the pulse. The array
   is held in reset whenever the pulse is low, and every bottom plate is grounded then, so an off bit starts each
   ramp from zero charge. PD sets the trip latch, so no pulse starts at PD release. The code latch is open while the
   array is in reset and the code changes at the falling edge, so it is stable for half a period before it is
   taken.

Offset cancellation
   At code 0 the ramp node still holds the ramp source's drain, the reset switch, the comparator input, the
   top-plate route and the off units' bottom plates, about 7 LSB of capacitance, plus the comparator delay. A
   zero-code replica (node ZR) carries the same loads without the array. From the one-shot until the replica
   crosses VREF, the VREF-side current of a pair that compares ZR with VREF is mirrored into the ramp three times,
   at 1.5 times the ramp current, the replica's own current. This kick delivers the charge that the ramp node
   holds at code 0, so the pulse width is the code's capacitance alone. The kick tapers out over a few nanoseconds
   as ZR passes VREF, with no logic edge in its path, so its charge does not move with the time step. At 1.5
   times the ramp current the ramp stays below VREF during the kick down to about code 7.

Gain
   The ramp current comes from VBP, which the ramp reference (below) sets so that 256 units plus the kick take
   exactly one clock period.

Ramp reference (spice/iref.sp)
------------------------------

The full-scale replica is the DPWM's array with every bit on and one unit more, with the same ramp source,
fixed loads, kick and comparator. It is released with the array on alternate cycles and must trip exactly at the
next release. A phase detector compares its trip with the end of the next one-shot and a charge pump moves VBP,
which holds about 50 pF of gate capacitance to VDD. Every term that the array and the replica share (the off-unit
load, the kick, the comparator delay) drops out of the gain, so gain and offset both follow the design at every
corner.

- The pump runs at 2.4 uA for the first three updates after PD and at 0.8 uA after that, loop gains near 0.5 and
  0.2 per update. The lower gain keeps the comparators' time-step noise out of VBP.
- Each side of the phase detector stays on for about 3 ns past the other event, so both sides pump at lock and a
  small error is never lost in the gates' dead zone.
- Until the second one-shot after PD, ten diode-connected halves of the ramp source and a 38 uA sink from the bias
  preset VBP near its lock. From VDD the replicas would never trip.
- The 50 pF on VBP holds the parity ripple from the replica's two-cycle ramp under 0.03 % of the ramp current.
- The replica's kick comes from a second pair on ZR, switched on at the falling CLK edge before the release,
  while the replica is held in reset, and off at the falling edge after it.
- Flip-flops have non-overlapping enables and about 8 fF of gate on each storage node, to avoid a toggle racing
  through both latches and a latch upset under a coarse time step.
