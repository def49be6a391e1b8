Sensor and crossover comparator
===============================

Design
------

The sensor reads the current of the 1 um sense PMOS while the high side is on
and turns it into charge on the averager node VSNS. The crossover comparator
(xcomp) compares VSNS with VREF at each rising CLK edge and raises OUT when
VSNS is higher.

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
from one cycle to the next and averages out on C_avg. Both input devices have
an lvt cascode (xca, xcb) whose gate is the pair's own gate node gcg. The
cascodes hold both pair drains at the same voltage, and because they hang from
gcg they follow SNS down by the 0.3 V that 10 mA in the small segment drops at
ss_cold. The pair and its cascodes sit in one well tied to rep, which takes the
body effect out of the pair's gate drive.

m3 (24 um, in its own well) passes the sense current less the 2 uA of the
SNS-side input device, which is the signal plus 4 uA. It feeds an lvt NMOS
mirror that divides by four and a PMOS mirror from VDD that multiplies by
four, and the PMOS mirror feeds VSNS. The mirrors are needed because SNS falls
to within 0.1 V of VSNS at ss_cold with 10 mA in the small segment, where m3
could not pass its current into VSNS directly. Dividing and multiplying by
four lets VDD carry m3's current 1.25 times instead of twice. The PMOS mirror
is of standard threshold, whose threshold spread per area is about half the
lvt's; at a quarter of the current its diode leaves the NMOS mirror's output
cascode its headroom at ss_cold. Native cascodes (nfet_03v3_nvt) in both
branches of the NMOS mirror hold its two drains at the same voltage. A sink of
four unit devices removes the 4 uA from VSNS while the sense window (act) is
high.

While the high side is off, the loop is held: a switch opens m3's source, and
d1, the loop's output on the compensation capacitor, is cut from the pair, so
the next pulse starts with d1 where the last one ended. act rises about 3 ns
after PWM, so the replica chain only meets SW once the high side is on, and
falls one gate after PWM. The park devices hold SNS and rep near VDD between
pulses. The PMOS mirror stays connected to VSNS, so the mirrors' tail after a
pulse is still counted.

C_s is shared with C_avg in a window from about 15 ns to 35 to 70 ns after PWM
falls, once the pulse's charge is on C_avg. xcomp reads VSNS at the next rising
CLK edge, after the share, so every part of a pulse passes exactly one share
before it is read, at any width. Above code 239 the window reaches the next
rising edge and the comparator can read VSNS while it moves.

In power-down ten of the fifteen C_avg units are discharged and the other
five (node vpre) are held at VDD. At release a transmission gate joins them,
so the averager starts at VDD/3, close to V_r, and rises towards the sensed
power from below. The controller also holds the segment latch's set input
for eight cycles after the first pulse (SETTLE_CYCLES), which covers the
loop's first pulses.

C_s is split into 8 units that are reset to VDD and 17 units that are reset to
VSS. Joined at the share, they hold 8/25 of VDD (V_r = 0.32 VDD) exactly,
from a ratio of identical MIM units, so the sensor needs no V_r buffer.

A leak of high-resistance poly, R_l = 1.21 Mohm (four segments 0.69 um wide
and 639 um long), runs from VSNS to VSS. In the steady state each cycle's
pulse charge Q leaves through C_s and R_l, and the comparator reads VSNS after
the share, so the crossover power is

  Pc = VDD * N_s * (f * C_s * (VREF - 0.32 VDD) + VREF / R_l)

with C_s = 3.33 pF (25 units of 8.01 um) and N_s = 239. At tt, C_s takes
1.89 uA and R_l 0.95 uA of the 2.84 uA threshold. The kit's W = 1 um PMOS
carries 8 % less current per um than the 220 um device at tt, so the effective
N_s is 239, not 220. C_avg (23.3 pF, 15 units of 27.7 um) sets only the time
constant: the averager's share per cycle is 1 - (1 - C_s/(C_s + C_avg))
exp(-T/(R_l C_avg)) = 0.156 at tt, a time constant of 5.9 us. The C_s term,
VDD (VREF - 0.32 VDD), moves by less than 1 % over the supply range; the leak
term follows VDD.

The leak is there for the corners. The configuration's corners pair the MIM
and resistor corners with the process corner (both high at ss, both low at
ff_hot), and C_s and R_l move Pc in opposite directions: at the MIM corners a
C_s unit is 14 % high at ss and 13 % low at ff_hot, and the leak's current at
VREF is 8 % low at ss_cold, 14 % low at ss_hot and 12 % high at ff_hot (a deck
of the two devices alone, by hand with the sign-off command). With the leak
taking a third of the threshold current, Pc moves by about 9 % less at ss_hot
and 14 % less at ff_hot than with C_s alone. Where the MIM and resistor
corners are crossed, the leak moves Pc the same way as C_s and by about as
much, so it neither helps nor harms there.

Ports
-----

sensor: VDD VSS SW SNS PWM PD IBS VSNS. It takes no phase inputs, because it
makes its sense window and its share and reset phases from PWM.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Control supply |
| SW | input | Switch node, reached through the replica chain while act is high |
| SNS | input | Drain of the sense PMOS |
| PWM | input | High-side command from the DPWM buffer, sense window while high, share after each pulse |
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

The figures are from schematic simulation in ngspice with the kit's models
(the stage from its extraction), run through the sign-off command at the
configuration's corners, which include the MIM and resistor corners. Each
crossover figure counts the whole VDD pin except the controller's own cells
(about 2 uW at tt). The README gives the figures of the last sign-off run.

Crossover input power (mW). The held codes ramp a load on the reservoir with
the code held (benches crossover80, crossover and crossover230). N_ch = 1 is
the whole charger from an empty reservoir (bench crossover_nch1), read at the
rising CLK edge at which the comparator decides, through the averager's own
share per cycle.

| Corner | Code 80 | Code 128, five samples | Code 230 | N_ch = 1 (code, mean inductor current) |
|---|---|---|---|---|
| tt | 1.245 | 1.208 to 1.319 | 1.310 | 1.340 (30, 9.7 mA) |
| ss_cold | 1.315 | 1.242 to 1.375 | 1.326 | 1.351 (31, 9.4 mA) |
| ss_hot | 1.324 | 1.285 to 1.359 | 1.368 | 1.333 (34, 8.5 mA) |
| ff_hot | 1.149 | 1.058 to 1.169 | 1.156 | 1.151 (27, 9.2 mA) |

From the CI run of 03ffe08, which gave the same figures as the runs by hand
with the sign-off command before it. The limit is 1.0 to 1.5 mW. The benches read the flip at whole cycles, about 0.03 mW
apart at the held codes and about 0.1 mW at N_ch = 1.

Stability. The loop is opened between d1 and the gate of m3 with 1 MH and
1 F, with the high side held on. The stability bench sets three SW drops
(-16, 26 and 90 mV, a sense current of -3 to 22 uA) with VSNS at 1.0 V, and
the sensor10 bench puts 10 mA through the small segment's own PMOS with VSNS
at VREF (drop about 0.2 V at tt and 0.3 V at ss_cold).

| Corner | Drop -16 mV | Drop 26 mV | Drop 90 mV | 10 mA (loop gain) |
|---|---|---|---|---|
| tt | 94.3 | 64.6 | 58.7 | 57.2 (50.7 dB) |
| ss_cold | 82.3 | 68.7 | 65.1 | 88.2 (16.0 dB) |
| ss_hot | 87.0 | 65.4 | 61.5 | 64.1 (46.4 dB) |
| ff_hot | no crossing | 67.1 | 56.5 | 53.3 (51.0 dB) |

Phase margin in degrees, from the CI run of 03ffe08. At ff_hot and -3 uA the loop gain stays below unity.

Comparator (own deck, not in the project). With INP ramped by 10 mV over
20 cycles, OUT rises at 1.1451 V at tt, ss_cold and ff_hot (one cycle
resolves 0.5 mV). xcomp draws 0.37 uA from VDD at tt, against 3.1 uA for the
continuous comparator it replaces. In the whole charger at tt and ss_cold the
latch decides 5 to 7 ns after the rising CLK edge.

Known problems and open points
------------------------------

- With mismatch the crossover spreads over about 0.1 mW at each corner (five
  samples); sample 3 reads highest at every corner and sample 5 lowest at
  three of the four, so the spread follows the devices' draws, not the corner. The sense FET
  (next point) and the two output mirrors (lvt NMOS units of 64 um2, standard
  PMOS units of 128 um2) are the largest parts that were estimated; the rest was
  not separated.
- At ff_hot the sensor puts about 0.24 uA onto C_avg with no sense current,
  against 0.07 to 0.12 uA at the other corners, near a tenth of the threshold
  current there (a sensor-alone deck by hand with VSNS held at VREF: the charge
  into VSNS with the load at zero, against the charge that C_s and R_l take).
  The cause is not found; m3 carries more than its 4 uA pedestal with no sense
  current there. It lowers Pc at ff_hot, where the leak's corner raises it.
- The output mirrors still draw m3's current from VDD 1.25 times, while m3's own
  current comes from the stage and goes to VSS.
- The sense FET belongs to the stage and is still one W = 1 um finger, with
  1.25 % sigma in resistance at tt and 1.81 % at ss_cold. That spread scales
  Pc directly, and through the 6 uA pedestal it is also most of what is left
  of the zero-current offset. Built as four units (two strings of two in
  series), the sense device halves the resistance spread.
- At ss_cold, 10 mA in the small segment leaves the loop about 16 dB of gain,
  because the pair's gate drive there is about 1.1 V. The N_ch = 1 crossover
  comes at about 9.4 mA at that corner.
- Reverse sense current below about -4 uA (about -0.9 mA in the high side)
  turns m3 off and is read as -4 uA.
- At ff_hot the sensor loop at -3 uA of sense current has no unity-gain
  crossing, so the stability bench prints no margin there.
- Above code 239 the share window reaches the next rising CLK edge, so the
  comparator can read VSNS while it moves, and the next pulse's first
  nanoseconds are shared.
- The lvt PMOS of the csa share gate leaks about 35 nA into VSNS at ff_hot
  (L = 0.7 um keeps it there), which lowers Pc by about 1.5 % at that corner.
- xcomp decides 5 to 7 ns after the edge. A faster latch, resolved within a
  fraction of a nanosecond, was decided inside one time step of the
  whole-charger runs and read about 80 mV high, so its evaluation is slowed
  on purpose.
