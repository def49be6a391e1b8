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

The input pair (ma, mb, 35 um2 each) is chopped. The two devices and their own
sinks trade places at every falling PWM edge, so their offset changes sign
from one cycle to the next and averages out on C_avg.

m3 passes the sense current less the 2 uA of the SNS-side input device, which
is the signal plus 4 uA. A sink of four unit devices removes the 4 uA. Both the
m3 current and the sink are steered into VSNS only while the sense window
(act) is high. act rises about 3 ns after PWM, so the replica chain only meets
SW once the high side is on, and falls one gate after PWM. While the high side
is off, park devices hold SNS and rep near VDD and m3 idles at about 1 uA into
VSS, so the loop starts each pulse from its operating point.

C_s is shared with C_avg in a window of 35 to 70 ns that starts at the rising
CLK edge, which is after the previous pulse has ended. The whole charge of a
pulse is therefore on C_avg before the share at every code, and VSNS holds its
peak through the gap, which gives xcomp the whole gap to trip. Charge that
arrives during the share window itself (the first tens of ns of the next
pulse, near the valley current) is split, and the C_s part of it is lost.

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

xcomp: VDD VSS PD IBX INP INN OUT.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Control supply |
| PD | input | High: OUT low, bias off |
| IBX | input | 2.0 uA from the bias block into a diode of two W=1/L=8 units |
| INP, INN | input | INP is VSNS, INN is VREF |
| OUT | output | High when INP > INN, full swing, drives a kit buffer |

Results
-------

All figures are from schematic simulation in ngspice with the kit's models.
The block bench (sensor_block.sp) holds one code, ramps the reservoir so that
the input power sweeps from about 0.2 to 2.4 mW in 100 us, and prints pin_mw,
the mean PVDD power over the 10 us before OUT rises. The FET corners were run
with the kit's ss and ff sections, which carry nominal MIM and resistor
values. Two cases were also run with the high or low passive parameters
included after the FET section.

Crossover power pin_mw (mW) and control power of both blocks, including the
4 uA of bias inputs (uW):

| Corner | Passives | Code 80 | Code 128 | Code 230 | Power at 80/128/230 |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | nominal | 1.245 | 1.223 | 1.210 | 24.6 / 21.4 / 14.8 |
| ss, 1.62 V, -40 C | nominal | 1.254 | 1.215 | 1.214 | 21.4 / 18.6 / 12.7 |
| ss, 1.62 V, -40 C | high R and C | 1.437 | not run | not run | 21.8 at 80 |
| ff, 1.98 V, 85 C | nominal | 1.217 | 1.176 | 1.122 | 28.5 / 24.7 / 17.3 |
| ff, 1.98 V, 85 C | low R and C | not run | not run | fails, below about 1.0 | |

ss_hot (ss, 1.62 V, 85 C) was not run on the block bench. No run has mismatch
in the transient, so none of these figures is the specification's crossover
row with mismatch.

Stability (stability_sensor.sp). The loop is opened between d1 and the gate of
m3 with 1 MH and 1 F, with the high side held on and VSNS held at 1.0 V. It is
run at three SW drops (-12, 26 and 90 mV, about -3, 6 and 22 uA of sense
current) and the lowest margin is printed.

| Corner | pm_deg | Unity gain at 26 mV |
|---|---|---|
| tt | 54.8 | 11.5 MHz |
| ss_cold | 60.4 | 13.4 MHz |
| ss_hot | 58.4 | 9.7 MHz |
| ff_hot | 54.9 | 10.0 MHz |

The corner runs used the ss and ff sections with nominal passives. The only
capacitor in the loop is the 75 fF MIM at d1.

Sensor offset. A DC run of 30 sensors with the kit's mismatch (tt_mm), each
with its own sense FET, the high side on and no sense current, gives the
current that reaches VSNS with zero signal. It is run in both chopper states,
and the mean of the two is what the averager sees.

| Chopper state | Mean | Sigma |
|---|---|---|
| first | 0.129 uA | 0.324 uA |
| second | 0.150 uA | 0.309 uA |
| mean of both | 0.139 uA | 0.232 uA |

The sense FET is 4.2 kohm at tt, so 0.232 uA is about 1.0 mV at SNS.

Comparator (own deck, not in the project). Hysteresis and delay from a slow
triangle and from steps above the rising threshold:

| Corner | Trip points | Delay, 20 mV step | Delay, 5 mV step | Supply with IBX |
|---|---|---|---|---|
| tt | +3.4 / -3.4 mV | 68 ns | 288 ns | 3.10 uA |
| ss_cold | +3.3 / -3.2 mV | 78 ns | 308 ns | 3.08 uA |
| ff_hot | +1.0 / -1.0 mV | 57 ns | 147 ns | 3.13 uA |

Power-down. With PD high, the bias pins open and the clock stopped, sensor and
xcomp together draw 30 nA from VDD at ff, 1.98 V, 85 C. OUT is low and VSNS is
at VSS.

CPU time. A 20 us run of the block bench at tt took 43.5 s of CPU with
both blocks and 12.8 s with the stand-in stage alone, so sensor and xcomp cost
about 1.5 s of CPU per simulated us. The whole 115 us block bench takes 160 to
205 s per run.


Known problems and open points
------------------------------

- The loop offset target (0.7 mV at 3 sigma) is not met. With the chopped
  pair the output at zero sense current still spreads by 0.23 uA (1 sigma),
  about 1.0 mV at SNS, because the sense FET and its replica
  chain (W = 1 um, 1.25 % sigma in resistance each) and the bias sinks are not
  chopped. At code 128 this is about 4 % of Pc per sigma.
- The same zero-current output has a systematic part of about +0.14 uA at tt,
  from the drain-voltage difference of the two input devices. It is only
  present while the high side is on, so it weighs with D and makes Pc fall
  with the code (1.217 to 1.122 mW from code 80 to 230 at ff_hot). With the low
  MIM corner at ff_hot and code 230 the crossover falls below about 1.0 mW, so
  the window is missed there. A cascode on the input drains, or a trimmed
  fraction of a sink unit, should remove it. This is the first thing to fix.
- Reverse sense current below about -4 uA (about -0.9 mA in the high side)
  turns m3 off and is read as -4 uA. At N_ch = 64 and ff_hot the valley can
  be deeper.
- Control power is 13 to 28 uW for both blocks against 23 uW budgeted. The
  park devices draw about 5 uA from VDD while the high side is off, so low
  codes cost most.
- V_r comes from split MIM units instead of a resistor divider and a buffer,
  unlike a divider with a buffer. There is no V_r buffer, so the stability bench
  prints one margin.
- The share window (35 to 70 ns from the rising CLK edge) overlaps the start
  of the next pulse. Charge in that window is split and the C_s part of it is
  lost, so very short pulses (code 10, 39 ns) read low.
- The held peak lasts only the gap between the PWM falling edge and the next
  CLK edge, 29 ns at code 246. xcomp needs 60 to 80 ns at 20 mV of overdrive,
  so near code 246 the crossover needs more overdrive. Not simulated.
- The effective sense ratio of 239 comes from this bench's 220 um device drawn
  as one finger. If the stage draws it as units, the capacitors must be
  re-centred on the stage's ratio.
- The lvt PMOS of the csa share gate leaks about 35 nA into VSNS at ff_hot
  (L = 0.7 um keeps it there), which lowers Pc by about 1.5 % at that corner.
- Sensor and xcomp cost about 1.5 s of CPU per simulated us at tt, which is
  a large share of the charger's transient budget.
- The bench starts from zero (uic) and VSNS overshoots to about 1.6 V for the
  first 15 us. The PD release transient with the real bias block was not
  checked, and the controller releases the latch about 8 us after PD.
