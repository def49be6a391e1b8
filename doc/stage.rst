Power stage
===========

Design
------

The stage (spice/stage.sp) has a small and a big segment on each side. Each
segment is one device with the finger count of its share of the 40-unit array,
so the layout can split it into units without changing the netlist figures.

  Device        Model                 W (um)  L (um)  Fingers  Units
  xhigh_small   sky130_fd_pr__pfet_01v8  220   0.18     44       11
  xhigh_big     sky130_fd_pr__pfet_01v8  580   0.18    116       29
  xlow_small    sky130_fd_pr__nfet_01v8   88   0.15     22       11
  xlow_big      sky130_fd_pr__nfet_01v8  232   0.15     58       29
  xsense        sky130_fd_pr__pfet_01v8    1   0.18      1        -

The sense PMOS shares the gate of the small PMOS, so N_s is 220.

  Port   Direction  Function
  PVDD   supply     Stage and driver supply
  PVSS   supply     Stage and driver ground
  PWM    input      High turns the high side on
  SEG    input      High lets the big segment switch with the small one
  EN     input      Low turns every switch off
  SW     output     Switching node
  SNS    output     Sense PMOS drain, held at SW by the sensor

Each of the four gates has its own request gate and two tapered inverters. A
high-side request is a NAND3 of PWM, the enable (EN, or EN and SEG for the big
segment) and n_off. A low-side request is a NOR3 of PWM, the inverted enable
and p_off_b. n_off is a NOR of both NMOS gates with a weak series pull-up, so
it goes high only once both NMOS gates are near the NMOS threshold. p_off_b is a NAND
of both PMOS gates with a long, weak series pull-down, so it goes low only
once both PMOS gates are close to PVDD. Because every turn-on waits for both
opposite gates, the interlock holds whatever SEG does. SEG is gated without
retiming. A SEG edge within about a nanosecond of a PWM edge can give the big
segment a partial gate swing, but it never turns on an opposite switch.

Every PMOS in the stage, drivers included, is pfet_01v8 at L = 0.18 um. The
stage taper is about 4 per inverter and 4.5 to 5.4 into the switch gates.

Device choice
-------------

The figures below come from scripts/tables.py (5 um fingers).

  Device           L (um)  R_on*W ss_cold  R_on*W ss_hot  Leakage ff_hot
  pfet_01v8        0.15    4351 ohm um     4322 ohm um    32 nA/um
  pfet_01v8        0.18    5135 ohm um     5139 ohm um    84 pA/um
  pfet_01v8_hvt    0.15    5297 ohm um     5045 ohm um    7.2 pA/um
  pfet_01v8_hvt    0.18    6001 ohm um     5891 ohm um    2.0 pA/um

pfet_01v8 at L = 0.18 um was chosen. It has the lowest R_on at ss_cold of the
allowed options, and its 84 pA/um gives 67 nA for the 800 um high side, well
inside the 1.0 uA budget. Note that pfet_01v8_hvt at L = 0.15 um shows 6784 ohm
um at ff_hot, higher than at tt (3995 ohm um) and higher than at L = 0.18 um
(3584 ohm um). This looks like a model binning effect and is a further reason
not to use it.

Layout
------

The stage and its drivers are drawn by layout/stage.py, which reads the
devices from spice/stage.sp and writes build/layout/stage.gds. You build it
with ``make layout`` and check it with ``signoff run signoff/stage.toml --only
drc,lvs``. ``make`` also extracts it with Magic and writes the netlist that
the benches simulate, build/stage_merged.spice (see Merged extraction).

.. image:: stage_layout.png

The layout is 244.6 um by 37.0 um. The local logic sits on the left and the
unit array on the right, with the SW rail along the middle of the array. Each
of the 40 columns holds one PMOS unit above the SW rail, one NMOS unit below
it and the last driver inverter of each unit beyond its supply rail. The
source fingers of each switch run to the inner rail (PVDD above, PVSS below),
the drain fingers to the SW rail, and the driver output reaches the switch gate
in li under the inner rail. Four met2 gate buses tie the units of each gate
together, and four met2 buses carry the middle inverters' outputs from the
logic to every unit.

  Unit part            Fingers  W per finger (um)  L (um)
  PMOS switch          4        5.0                0.18
  NMOS switch          2        4.0                0.15
  gate_p_small driver  2 + 2    2.18 P, 1.09 N     0.18, 0.15
  gate_p_big driver    2 + 2    1.655 P, 0.83 N    0.18, 0.15
  gate_n_small driver  2 + 2    0.91 P, 0.455 N    0.18, 0.15
  gate_n_big driver    2 + 1    0.69 P, 0.69 N     0.18, 0.15

The driver slices are the schematic's last inverters divided by 11 or 29 and
rounded to the 5 nm grid, so their totals differ from the schematic by at most
0.3 %. LVS merges the parallel fingers and compares the totals.

The row is 20 units, the sense column and 19 units. The small units stand 3, 7,
11, 15 and 19 columns from the sense column on each side, and the sense column
holds the eleventh small unit, so the small units have their centroid at the
sense finger. Because 29 is odd the big units cannot mirror, and their centroid
lies 0.69 of a column (2.2 um) to the left.

The sense PMOS is a 1 um finger at L = 0.18 um, drawn in the row of the small
PMOS units right of the middle small unit, between two dummy fingers. The left
dummy's gate is tied to PVDD and the right one's to SNS, each through its own
diffusion, so LVS drops both. The SNS drain leaves on met2 over the switch
fingers.

PVDD, PVSS and SW run along the array as met3 straps 8 um wide over their met1
rails. At 41 mA average and the kit's 6.8 mA/um for met3 at 90 C they need 6.0
um. The outer rails carry only driver current and have 3 um straps, which met4
ties join to the inner straps of the same supply every fifth column. Every port
is labelled on metal in the top cell (PVDD, PVSS and SW on met3, PWM, SEG, EN
and SNS on met2).

The logic devices stand in two rows, NMOS under the top PVSS rail and PMOS over
the bottom PVDD rail, at disjoint places along the block. Every terminal drops
in met1 to a met2 track of its own net in the channel between the rows, and
met1 jogs carry the gate and middle nets on to the array's buses.

Extracted results
-----------------

The extracted netlist has 612 MOS devices, the dummies included, and 1.57 pF
of wiring capacitance. The largest loads are 837 fF on PVDD and 819 fF on PVSS
(mostly to each other and to SW), 273 fF on SW, 156 fF on gate_p_big and 101
fF on gate_p_small.

benches/stage16.sp runs the extracted stage alone with both segments on. A
bench source steps the PWM through kit buffers from code 122, 16 cycles a
code, into the bench inductor and reservoir preset to tracking. After six
codes (96 us, more than three decay times 2L/R) the window runs from the
rising edge of code 128 to that of code 132. Efficiency is the change of
capacitor energy at the inner node plus the change of inductor energy, over
the energy drawn from PVDD. The input cells have their own supply.

  Corner   eff_pct  Input power  Reservoir at the window start
  tt       96.17    2.05 mW      0.876 V
  ss_cold  95.75    1.60 mW      0.785 V
  ss_hot   95.52    1.60 mW      0.785 V
  ff_hot   96.10    2.50 mW      0.965 V

Each corner takes about 6 minutes of one core. With the extracted stage in
place of the schematic, benches/overlap.sp at tt gives overlap_ns of 0,
dead_rise_ns of 1.33, dead_fall_ns of 1.82, an SW pulse of 38.2 ns and an SW
gap of 30.1 ns, and takes 87 s.

Merged extraction
-----------------

Because the extraction holds capacitance only, the fingers of each device sit
in parallel on the schematic's nets. ``make`` therefore merges them with
scripts/merge_fingers.py. MOS devices that share gate, body, model and L and
the same two nets for drain and source (in either order) become one device
with the summed W, nf, ad, as, pd and ps. Every capacitor is kept. The result,
build/stage_merged.spice, has 63 devices (the 61 of the schematic and the two
sense dummies) and the full 1570.5 fF. signoff/stage.toml names it as the
stage's extracted netlist, so LVS matches it against the schematic and
stage16 simulates it. Because ``signoff extract`` would then return this file,
the Makefile asks it for Magic's own netlist with ``-D merged=`` and writes
that to build/magic/stage.spice.

The table compares stage16 on both netlists, from ``signoff run
signoff/stage.toml`` (merged, SIGNOFF PASS) and ``signoff sim
signoff/stage.toml stage16 -D merged=`` (Magic's), both on 4bebb32 with the
merge added. Times are the wall time of each corner's ngspice run. The machine
was more heavily loaded during the runs on Magic's netlist, so the time ratio
is approximate.

  Corner   Magic's netlist      Merged netlist
  tt       96.166 %, 542 s      96.069 %, 61 s
  ss_cold  95.753 %, 535 s      95.729 %, 70 s
  ss_hot   95.520 %, 745 s      95.507 %, 58 s
  ff_hot   96.099 %, 672 s      96.158 %, 52 s

The whole ``signoff run signoff/stage.toml`` on two cores took 2 min 9 s.
In ``signoff sim`` of the charger configuration with the stage given its
layout and the merged netlist, benches/overlap.sp at tt gives overlap_ns of 0,
dead_rise_ns of 1.297, dead_fall_ns of 1.689, an SW pulse of 38.09 ns and an SW
gap of 30.04 ns, in a 21 s run.

Note that the merged netlist is not an exact equivalent of Magic's. The kit's
MOS models carry a body resistance network (rbodymod = 1) of fixed 50 ohm
resistors in every device, which do not scale with nf, so a merged switch has
its finger count times the body resistance of its fingers in parallel. Drain
current and gate capacitance agree to five digits, but with the gate on and
VDS = 0.9 V the drain of the merged big NMOS switch shows 15 % more
capacitance at 1 MHz than its 58 fingers, and 23 % for the 116 fingers of the
big PMOS. With the five body resistors scaled by 1/nf the merged NMOS and its
fingers agree. The schematic's switches are single devices with the same
network, so on this point the merged netlist behaves as the schematic does.

Results
-------

These are schematic figures with the estimated wire loads that the schematic
carried before the stage was drawn. R_on is measured at
5 mA with static inputs. R_on at D = 0.5 is the mean of the PMOS and NMOS
values. Gate energy is the charge drawn per cycle by the drivers from PVDD
times PVDD, at 1 MHz and D = 0.5 with the bench inductor and reservoir. It
includes the drivers' own switching and shoot-through and excludes the input
cells.

  Corner   R_on small  R_on both  PMOS small/both  NMOS small/both  Gate energy small/both
  tt       13.80 ohm   3.68 ohm   18.66/4.95 ohm   8.95/2.40 ohm    2.81/7.28 pJ
  ss_cold  16.94 ohm   4.36 ohm   24.88/6.32 ohm   9.00/2.40 ohm    2.22/5.88 pJ
  ss_hot   18.68 ohm   4.88 ohm   24.45/6.35 ohm   12.92/3.41 ohm   2.31/6.32 pJ
  ff_hot   12.42 ohm   3.34 ohm   15.86/4.27 ohm   8.98/2.42 ohm    3.91/11.10 pJ

At 1 MHz the gate energy is 2.8 uW with the small segment and 7.3 uW with
both at tt.

benches/overlap.sp gives the following. Dead times are the smallest seen over
nine edges of each kind. The SW pulse is the narrowest code-10 pulse (39 ns at
the input) and the SW gap is the narrowest short gap (29 ns at the input),
both at VDD/2.

  Corner   overlap_ns  dead_rise_ns  dead_fall_ns  SW pulse  SW gap
  tt       0           0.88          1.10          38.8 ns   29.6 ns
  ss_cold  0           1.70          1.49          37.7 ns   30.3 ns
  ss_hot   0           1.39          1.73          37.8 ns   30.4 ns
  ff_hot   0           0.56          0.77          39.5 ns   29.0 ns

Off leakage with EN low at ff_hot (ff, 1.98 V, 85 C):
-----------------------------------------------------

  SW held at   PVDD current  Current into SW
  0 V          90 nA         67 nA out of SW
  246/256 VDD  31 nA         18 nA

Worst case is 90 nA against the 1.0 uA budget. At tt the same figures are
below 0.4 nA.

Simulation cost
---------------

The stage has 61 MOS devices. The overlap bench (stage, three input cells,
inductor and reservoir) takes 10.1 s of CPU for 10 us at tt with a 0.5 ns
maximum step, which is 1.0 s per simulated microsecond. With a 5 ns maximum
step it takes 0.21 s per microsecond, and the dead times move by less than
0.1 ns. The deck as a whole, with model loading, takes 12 to 16 s at each
corner. scripts/tables.py takes about 100 s on one core.

Planted faults
--------------

tests/faults/no_interlock.patch makes both high-side request gates take EN
where they take n_off. The bench then reports overlap_ns of 2.92 at tt, 2.15 at
ss_cold, 2.99 at ss_hot and 2.53 at ff_hot, with a negative dead_rise_ns. It
was checked with patch -p1 --dry-run on a copy of the tree.

tests/faults/sense_length.patch draws the sense finger and its dummies at the
driver NMOS length of 0.15 um. LVS then reports xsense at L = 0.15 um against
0.18 um in the schematic, and DRC finds poly and met1 spacing errors at the
sense strip. This was checked on a patched copy of the tree with ``make
layout`` and ``signoff run signoff/stage.toml --only drc,lvs``.

Open points
-----------

The L = 0.18 um PMOS raises R_on at D = 0.5 at tt to 3.68 ohm with both
segments and 13.8 ohm with the small one, against 3.2 and 11.7 ohm in the loss
budget for L = 0.15 um. Conduction loss is about 15 % higher than budgeted.

The small PMOS alone saturates near 15 mA at ss_cold (69 uA/um at VDS = VDD/2
in the tables). At a 20 mA load it could not hold SW at ss_cold (SW fell to
-0.57 V through the NMOS body diode), and at tt it dropped 0.48 V. Both
segments together carry about 55 mA at ss_cold before they saturate, against
about 37 mA peak at N_ch = 1. Cases that drive the small segment alone above
about 10 mA, such as a restart with the reservoir charged, should be checked
with this in mind.

The overlap integral samples the simulator's time points. The maximum step is
0.5 ns, and steps at the gate edges are much shorter, but an overlap shorter
than one step could be missed. The dead times come from interpolated crossings
of continuous gate overdrive signals and do not have this limit.

The big PMOS gate overshoots PVDD by about 0.12 V when SW rises through the
PMOS body diode with negative inductor current.

The combined library's ss and ff sections were used as they are, so the
passive corners are nominal. The stage contains no kit resistors or
capacitors, and the wire loads are plain capacitors that do not change with
corner.

Not run: mismatch, the extracted stage in the charger benches other than
overlap, and corners other than the four of the specification.
