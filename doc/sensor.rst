Sensor and crossover comparator
===============================

Design
------

The sensor reads the current of the 1 um sense PMOS while the high side is on
and turns it into a voltage on the averager node VSNS. The crossover
comparator (xcomp) compares VSNS with VREF and raises OUT when VSNS is higher.

The common-gate loop does not hold SNS exactly at SW. A chain of three copies
of the sense FET (W = 1 um, L = 0.18 um) runs from SW to the node rep and
carries 2 uA, so rep sits three sense-FET drops of 2 uA below SW. The loop
holds SNS at rep, which forces a standing bias of 6 uA through the sense FET
on top of the signal. The sense current can then go down to about -4 uA before
the output device m3 turns off. A bias injected straight into SNS is not
possible, because SNS sits within a few tens of mV of PVDD (and above it while
the current is reversed).

Each of the three replica elements is four unit devices, two strings of two
in series, so it has the resistance of one unit with four times its area.
The pedestal that the replica sets then matches the sense FET to half the
spread of a single unit.

The input pair (ma, mb, 35 um2 each) is chopped. The two devices and their own
sinks trade places at every falling PWM edge, so their offset changes sign
from one cycle to the next and averages out on C_avg.

Both input devices have a PMOS cascode (xca, xcb) biased from a narrow
diode (xcbd) on one more 1 uA unit. Without it, one pair drain sits on the
diode node and the other on the loop output, and the difference gave a
zero-current output of +0.08 uA at tt and +0.23 uA at ff_hot that flows only
while the high side is on, so it grew with the duty. The cascodes add a pole
near the loop's crossing, so the compensation capacitor at d1 is 150 fF.

m3 passes the sense current less the 2 uA of the SNS-side input device, which
is the signal plus 4 uA. A sink of four unit devices removes the 4 uA. Both the
m3 current and the sink are steered into VSNS only while the sense window
(act) is high. act rises about 3 ns after PWM, so the replica chain only meets
SW once the high side is on, and falls one gate after PWM. While the high side
is off, park devices hold SNS and rep near VDD and m3 idles at about 1 uA into
VSS, so the loop starts each pulse from its operating point.

C_s is shared with C_avg in a window that starts about 15 ns after the
rising CLK edge and ends 35 to 70 ns after it. The whole charge of a pulse is
therefore on C_avg before the share at every code, and VSNS holds its peak
until the edge. xcomp is clocked by the same edge and decides within a few ns,
before the share moves VSNS, so it reads the peak at every code however short
the gap after the pulse is. Charge that arrives during the share window
itself (the first tens of ns of the next pulse, near the valley current) is
split, and the C_s part of it is lost.

In power-down ten of the fifteen C_avg units are discharged and the other
five (node vpre) are held at VDD. At release a transmission gate joins them,
so the averager starts at VDD/3, close to V_r, and rises towards the sensed
power from below. The controller also holds the segment latch's set input
for eight cycles after the first pulse (SETTLE_CYCLES), which covers the
loop's first pulses.

C_s is split into 8 units that are reset to VDD and 17 units that are reset to
VSS. Joined at the share, they hold 8/25 of VDD (V_r = 0.32 VDD) exactly,
from a ratio of identical MIM units. This replaces the resistor divider and
buffer, so the sensor has no V_r buffer and no second feedback
amplifier. A buffer would have had to sink the whole signal charge every
cycle and settle within one period.

Crossover power is

  Pc = VDD * N_s * f * (VREF - 0.32 VDD) / (1/C_s + 1/C_avg)

with C_s = 5.67 pF (25 units of 10.5 um) and C_avg = 23.3 pF (15 units of
27.7 um), so the time constant is (C_s + C_avg)/(C_s f) = 5.1 us. The kit's
W = 1 um PMOS carries 8 % less current per um than the 220 um device at the
same bias (simulated at tt, V_DS = 20 mV), so the effective N_s is 239, not
220. The capacitors are sized for the effective ratio.

Ports
-----

sensor: VDD VSS SW SNS PWM CLK PD IBS VSNS. It takes no phase inputs, because it
makes its own share and reset phases from CLK.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Control supply |
| SW | input | Switch node, reached through the replica chain while act is high |
| SNS | input | Drain of the sense PMOS |
| PWM | input | High-side command from the DPWM buffer |
| CLK | input | 1 MHz clock, share at its rising edge |
| PD | input | High: loop off, averager and C_s discharged to VSS |
| IBS | input | 2.0 uA from the bias block into a diode of two W=1/L=16 units |
| VSNS | output | Averager node (C_avg), to xcomp INP |

sensor_core has the same ports plus d1 and m3g, the two ends of the loop node.
sensor joins them. Only the stability bench uses sensor_core directly.

xcomp: VDD VSS PD CLK INP INN OUT. It is a regenerative latch with an NMOS
pair (8 um2 each) and a NOR latch that holds each decision for a whole cycle.
It draws no bias current, so the bias block's IBX output is left open.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Control supply |
| PD | input | High: OUT low, clock blocked |
| CLK | input | 1 MHz clock, decision at its rising edge |
| INP, INN | input | INP is VSNS, INN is VREF |
| OUT | output | High after an edge at which INP > INN, drives the segment latch |

Results
-------

All figures are from schematic simulation in ngspice with the kit's models,
run through the sign-off command at the configuration's corners, which
include the MIM and resistor corners.

Crossover input power pin_mw in the whole charger, one run each without
mismatch (mW). The DPWM's pulse widths in these runs are not yet those of its
code, so the bench's input power does not follow its intended ramp at every
corner. At code 230 it stays below 0.8 mW at tt and 1.1 mW at ss_cold, is
negative at ff_hot and runs away to 6 mW at ss_hot, so those runs say little
about the sensor.

| Corner | Code 80 | Code 128 | Code 230 |
|---|---|---|---|
| tt | 1.381 | 1.360 | no flip, input below 0.8 mW |
| ss_cold | 1.437 | 1.423 | no flip, input below 1.1 mW |
| ss_hot | 1.555 | 1.513 | 1.434 at the end of the hold, input above 2 mW |
| ff_hot | 1.155 | 1.159 | no flip, input negative |

Pc sits about 10 % above the middle of the window, so the C_s unit is to be
re-centred (10.0 um instead of 10.5 um lowers Pc by about 7 %).

Sensor offset. A run of 30 sensors with the kit's mismatch, each with its own
sense device, the high side on and no sense current, gives the current that
reaches VSNS with zero signal, as the mean of the two chopper states (uA).

| Configuration | tt mean | tt sigma | ff_hot mean | ff_hot sigma |
|---|---|---|---|---|
| First cut | 0.098 | 0.101 | 0.231 | 0.083 |
| Cascodes and four-unit replica elements | 0.026 | 0.068 | 0.082 | 0.062 |
| Same, sense device of four units | 0.034 | 0.045 | | |

The sense FET's own resistance spread (one W = 1 um unit, 100 samples) is
1.25 % at tt, 1.81 % at ss_cold and 1.01 % at ff_hot, and 0.63 % at tt for a
device of four units.

Stability (stability.sp). The loop is opened between d1 and the gate of m3
with 1 MH and 1 F, with the high side held on and VSNS held at 1.0 V, at three
SW drops (-16, 26 and 90 mV).

| Corner | Lowest pm_deg | Unity gain at 90 mV |
|---|---|---|
| tt | 57.4 | 10.3 MHz |
| ss_cold | 62.0 | 8.4 MHz |
| ss_hot | 64.5 | 7.5 MHz |
| ff_hot | 55.0 (no crossing at -16 mV) | 10.6 MHz |

Comparator (own deck, not in the project). With INP ramped by 10 mV over
20 cycles, OUT rises at 1.1451 V at tt, ss_cold and ff_hot (one cycle
resolves 0.5 mV). xcomp draws 0.37 uA from VDD at tt, against 3.1 uA for the
continuous comparator it replaces. In the whole charger at tt and ss_cold the
latch decides 5 to 7 ns after the rising CLK edge and the share moves VSNS
11 to 18 ns after it.

Known problems and open points
------------------------------

- The sense FET belongs to the stage and is still one W = 1 um finger, with
  1.25 % sigma in resistance at tt and 1.81 % at ss_cold. That spread scales
  Pc directly, and through the 6 uA pedestal it is also most of what is left
  of the zero-current offset. Built as four units (two strings of two in
  series), the sense device keeps N_s within 0.1 % at every corner, halves
  the resistance spread and brings the offset sigma from 0.068 to 0.045 uA.
- The pedestal stays at 6 uA. With the pair at 1 uA a side and five replica
  elements it was 5 uA, and the offset sigma rose from 0.040 to 0.044 uA,
  because the sink units' mismatch is scaled by the pedestal ratio. A smaller
  pedestal at 2 uA a side would shorten the reverse range, which ff_hot needs
  down to about -6 uA at code 128 near 1.0 mW.
- Reverse sense current below about -4 uA (about -0.9 mA in the high side)
  turns m3 off and is read as -4 uA. At code 128 and ff_hot the valley near
  the crossover is about -5.2 uA, which reads about 1.5 % high.
- At ff_hot the sensor loop at -3 uA of sense current has no unity-gain
  crossing, so the stability bench prints no margin there.
- Charge in the share window is split and the C_s part of it is lost, so very
  short pulses (code 10, 39 ns) read low.
- The lvt PMOS of the csa share gate leaks about 35 nA into VSNS at ff_hot
  (L = 0.7 um keeps it there), which lowers Pc by about 1.5 % at that corner.
- xcomp decides 5 to 7 ns after the edge, and the share starts 11 to 18 ns
  after it (tt and ss_cold). A faster latch, resolved within a fraction of a
  nanosecond, was decided inside one time step of the whole-charger runs and
  read about 80 mV high, so its evaluation is slowed on purpose. Both
  margins can be read from the crossover table (clock, latch outputs, VSNS).
- The preset joins the five vpre units through a transmission gate, which
  must settle within the share window. With 2 um and 4 um devices it did not,
  and Pc read about 4 % low at tt.
