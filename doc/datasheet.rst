Divrise charging macro
======================

Divrise charges the 5 uF reservoir behind a radio's transmit burst from the 1.8 V supply of a SKY130
microcontroller. It is a synchronous buck whose duty code rises one LSB every N_ch switching cycles, from code 10
to code 246, so the reservoir follows the duty and charges adiabatically instead of through a switch that wastes
half of the energy. A segmented power stage keeps the efficiency up at low power. Only the small segment switches
until the sensed input power crosses the comparator's threshold, and from then on the big segment switches with it
for the rest of the charge.

Every analog block is a transistor-level SPICE subcircuit on the SKY130 PDK. The controller is synthesisable
SystemVerilog, placed and routed with the kit's standard cells (sky130_fd_sc_hd), and kit cells buffer every
signal between the controller and the analog blocks. The inductor and the reservoir are off chip.

Block diagram
-------------

::

    PD ──┬──► and2b ─► CLK gate ─┬─► clkmon ─► clock present ─┐
         │                       ├─► dpwm ◄─ code[7:0] ◄─┐    │
         ├─► bias ─► 2 uA to sensor, xcomp, dpwm, iref   │    │   dpwm ◄─ VBP ◄─ iref (full-scale replica)
         │                       └─► controller ─────────┤    ▼
    NCH ─┴──────────────────────────► (sync, wake,       ├─► EN, SEG_EN ─► stage ─► SW ─► L ─► reservoir
                                       N_ch count, code,  │                  │
                                       DONE, SEG)  ◄── seg_req ◄─ seglatch ◄─ xcomp ◄─ sensor ◄─ sense FET

The stage and its drivers run from PVDD and PVSS, and every other block from VDD and VSS, so the control power can
be measured on its own. The stage is enabled by the controller's driver enable and the clock monitor's output
together, so both switches open when CLK stops during a charge.

Ports
-----

============  =========  ===========================================================================
Port          Direction  Description
============  =========  ===========================================================================
PVDD, PVSS    supply     Power stage and its drivers
VDD, VSS      supply     Every other block, from the same supply as PVDD
CLK           input      Clock, sets the switching frequency. PD gates it at the input
VREF          input      Reference for the DPWM's comparator, the ramp reference and the crossover
PD            input      Power-down, high active, asynchronous
NCH0 to NCH6  input      Ramp count N_ch, sampled at wake. 0 is taken as 1
SW            output     Switching node, to the off-chip inductor
DONE          output     High once the code has reached 246
SEG           output     High while the big segment switches
============  =========  ===========================================================================

Operating conditions
--------------------

=====================================  ===========================================================
Parameter                              Value
=====================================  ===========================================================
Supply (PVDD and VDD)                  1.62 V to 1.98 V
Temperature                            -40 C to 85 C
CLK                                    1 MHz
VREF                                   1.145 V
N_ch                                   1 to 127
Inductor                               100 uH, DCR 4 ohm, Q of 60 at 1 MHz (61 kohm in parallel)
Reservoir                              5 uF, ESR 50 mohm
=====================================  ===========================================================

The charge takes Tch = N_ch · 236 / f_sw. Sign-off runs the corners below.

========  =======  ======  ======  ============
Corner    Process  VDD     Temp    Resistors and capacitors
========  =======  ======  ======  ============
tt        tt       1.80 V  27 C    typical
ss_cold   ss       1.62 V  -40 C   high
ss_hot    ss       1.62 V  85 C    high
ff_hot    ff       1.98 V  85 C    low
========  =======  ======  ======  ============

Using the macro
---------------

Charging
~~~~~~~~

Hold PD high while the reservoir is to be kept empty or held. PD resets the controller, turns the drivers off
first and gates CLK. To charge, set NCH and release PD. The bias, the ramp reference and the clock monitor start at
once, while the controller synchronises the release in two flip-flops and waits four more cycles. It then captures
N_ch, enables the drivers and releases the segment latch, and the first pulse at code 10 follows at the next rising
CLK edge. The release row in the results gives the time that this takes.

The code then rises by exactly one after N_ch complete cycles. N_ch is captured at wake, so a change on NCH during
a charge is ignored. Choose N_ch for the charge time you need. Efficiency falls at both ends of the range, at a
small N_ch through conduction loss in the switches and the inductor, and at a large one because the control power
runs for longer (see the efficiency curve below).

The segment latch is held for eight cycles after the first pulse. After that, once the sensed input power crosses
the threshold, the big segment joins the small one from the next falling CLK edge and stays on for the rest of the
charge. SEG shows this state.

End of charge
~~~~~~~~~~~~~

DONE rises when the code reaches 246. The last code holds for 64 more cycles while the inductor current decays, and
then both switches open and the reservoir is held until PD. To charge again, assert PD and release it.

Every charge starts at code 10. If you release PD with the reservoir still charged, the first low-side phases drive
reverse current through the low side until the code catches up with the reservoir voltage. No testbench covers
this case yet, so release PD with the reservoir near empty.

Clock stop
~~~~~~~~~~

If CLK stops, high or low, the clock monitor opens both switches after a time-out of a few microseconds, so the low
side cannot drain the reservoir. The reverse inductor current that has built up by then returns to PVDD through the high side's
drain junction, and SW rises above the 1.8 V devices' operating range for a short time. A restart of CLK without
PD has not been simulated.

Controller parameters
~~~~~~~~~~~~~~~~~~~~~

The parameters below are fixed when the controller is built. The testbenches use START_CODE to start a window
mid-ramp.

==============  =======  ==============================================================================
Parameter       Default  Use
==============  =======  ==============================================================================
START_CODE      10       Reset value of the code
LAST_CODE       246      Code at which DONE rises
HOLD_CYCLES     64       Cycles the last code holds before both switches open
SETTLE_CYCLES   8        Falling edges after the first pulse that the segment latch is held
PRESET_CYCLES   2        Falling edges after the synchroniser before the ramp reference's preset lets go
FAST_CYCLES     16       Falling edges after the synchroniser before the ramp reference's pump drops to low gain
==============  =======  ==============================================================================

Results
-------

Every figure below was printed by ``signoff run`` for a row of the specification or of the project, and the
run that made it is named in the first line. The view column says what was simulated:

=================  ==================================================================================
View               Netlist
=================  ==================================================================================
extracted stage    The stage from its layout's extraction, with parallel fingers merged, and every other
                   block from its schematic. The whole-charger benches co-simulate the controller's RTL
                   through d_cosim, and the power-down and control-power benches use the synthesised
                   controller as kit-cell transistors
schematic          Blocks from their schematics with estimated wire loads (DPWM, ramp reference, bias,
                   phasegen, stability and start-up benches)
extracted          The stage alone, drawn and extracted, in its own configuration
model              The real-number model, with parameters from block simulations at the same corner
RTL                The controller's RTL in Icarus Verilog
routed controller  The controller after the OpenROAD flow
=================  ==================================================================================

.. include:: results.rst
   :end-before: .. model-losses

Open items
~~~~~~~~~~

The table of rows not met gives each miss with its reason as the pending list states it. In short:

- The N_ch = 64 window and the staircase settle of both windows depend on the ramp reference's loop having settled
  when the window's preset takes the DPWM level. At ss_cold it has not, so the big segment can join before the
  N_ch = 64 window.
- The DPWM's steps from code 10 to 14 come out short at ff_hot, and the gain mismatch between the array's and the
  full-scale replica's sources spreads the duty error at the top codes over the samples.
- The re-release after a PD cut settles more slowly at the corners other than tt, which is not analysed yet.
- The stability bench cannot read the ramp reference's margin at the slow corners, where the loop is still settling
  when its step comes, and at ff_hot the sensor loop has no unity-gain crossing at its lowest bias point. With
  10 mA in the small segment, the current that N_ch = 1 reaches before the crossover, the sensor loop has 53 to
  88 degrees over the corners (row sensor_margin_10ma, met).
- In the whole charge, the kit latch that holds the stage's enable dropped its output at two falling CLK edges with
  its inputs steady, and cut two pulses.
- The sign-off takes longer than its 30-minute aim and its 45-minute bound.

Efficiency and losses
---------------------

The efficiency rows on transistors are windows of a few code steps at code 128, because a whole charge at N_ch = 16
on transistors would take far longer than the sign-off allows. The full-charge figures come from the model. It
books conduction loss as I²·R_on of the switches that conduct, switching energy per cycle for each segment state,
and control power, and integrates the inductor and the reservoir exactly over each phase. The model's
N_ch = 16 window is compared with the transistor window at tt.

The table gives the model's loss split over a whole charge at N_ch = 16 and 64, from the sweep named below.

.. include:: results.rst
   :start-after: .. model-losses

These parts of the split are estimates:

- The switching energy is a straight-line fit in current between the N_ch = 16 and N_ch = 4 tracking currents at
  code 128. Its dependence on the duty is not modelled, and a fit that falls below zero at small currents is taken
  as zero. Where the fit's intercept is negative, the switching part reads low at large N_ch, below the small
  segment's gate energy per cycle that a testbench of the stage measured on its schematic.
- The control energy is the VDD power of the DPWM, ramp reference and bias and of the sensor, comparator, latch and
  clock monitor from block simulations, plus an estimate for the controller's cells and the kit buffers, which the
  model bench does not simulate: 1 pF switched once a cycle at VDD. The model bench prints that part as
  ``logic_power_estimate_uw``. The control-power row in the results is measured on transistors instead.

.. figure:: model_efficiency.png

   Full-charge efficiency of the model against the mean input power of the charge, N_ch = 1 to 127 at every
   corner, from the |sweep_run|.

.. figure:: win16_window.png

   Reservoir voltage at the capacitor's inner node and inductor current in the N_ch = 16 window at tt (extracted
   stage), from the win16 bench of the |results_run|. The dashed lines are the rising CLK edges that bound the
   window.

DPWM transfer
-------------

The DPWM turns the code into a pulse of code/256 of the clock period. A ramp current, which the ramp reference sets
so that the full array takes one period, charges the binary array until a comparator at VREF ends the pulse. The
DNL row is judged before any trim.

.. figure:: dpwm_transfer.png

   Code to duty (PWM pulse width over the period) and DNL at tt, sample 1 of the DNL bench in the |results_run|
   (schematic DPWM, ramp reference and bias). The DNL is taken from the ramp's crossing of VREF by the same
   functions that sign-off's measurement uses, with the LSB from the end codes, so its worst value is that sample's
   figure.

Layout
------

Power stage
~~~~~~~~~~~

The stage and its drivers are drawn as a unit array of 40 PMOS and 40 NMOS units, 11 small and 29 big, with small
and big units in a common-centroid order and the sense PMOS in the small units' row. PVDD, PVSS and SW run as wide
met3 straps over the array, fed from the middle. Every port is labelled in the top cell. The layout is extracted
for capacitance only, and its parallel fingers are merged into one device each before simulation. The stage
layout table in the results gives its DRC, LVS and extraction.

.. figure:: stage_layout.png

   Layout of the stage and its drivers (244.6 um by 37.0 um), drawn by ``layout/stage.py`` and pictured by
   ``layout/plot.py``, as committed in 4e3533b.

Controller
~~~~~~~~~~

The controller is placed and routed on sky130_fd_sc_hd by the kit's stock OpenROAD flow. It is timed after routing
with extracted parasitics at a slow corner (ss, 1.60 V, -40 C) and a fast corner (ff, 1.95 V, -40 C), with every
cell and net delay derated by 5 % early and late. The cold ss view is used because at 1.60 V it is slower than the
hot one. The least setup slack is on the select lines, which must settle within 4 ns of the rising CLK edge at the
pin, inside the DPWM's one-shot. The least hold slack is between the two flip-flops that synchronise the PD release,
at the fast corner.

The figures below come from the flow bench of the CI run of c9d0612, whose violations and worst slack are also rows
of the results.

==================================================  ====================
Figure                                              Value
==================================================  ====================
Standard cells, without fill, decap and tap cells   250
Cell area                                           3334 um²
Die                                                 92.4 um × 92.4 um
Setup slack, slow corner                            1.37 ns
Hold slack, slow corner                             0.52 ns
Setup slack, fast corner                            3.09 ns
Hold slack, fast corner                             0.12 ns
DRC violations after detailed routing               0
DRC violations in the final layout, fill included   0
Antenna violations                                  0
==================================================  ====================

You can repeat the flow with ``flow/run.sh build/flow``.

Regenerating this datasheet
---------------------------

``scripts/datasheet.py`` writes ``doc/results.rst`` from a sign-off run folder that holds the divrise and stage
configurations' runs, and from the sweep's table. ``scripts/plots.py`` draws the efficiency curve from the same
table, and the DPWM and window figures from the charger's run folder. For example::

    python3 scripts/datasheet.py --signoff build/signoff --run "CI run of 8c02cfa" \
        --sweep build/sweep/efficiency.csv --sweep-run "sweep run by hand after 69c9188"
    python3 scripts/plots.py --signoff build/signoff/divrise --sweep build/sweep/efficiency.csv
