Real-number model
=================

The model in ``model/`` is a cycle-by-cycle SystemVerilog description of the charger that runs in Icarus Verilog
(``iverilog -g2012``). It instantiates the synthesisable controller of ``rtl/controller.sv`` unchanged, so the code
sequence, the wake, the hold and the segment retiming are those of the silicon. Around it, the model books the losses
of the adiabatic charger paper's loss analysis (Design of a Power-Efficient Adiabatic Charging Circuit in 0.18 um
CMOS, section 2-2): conduction as I²·R_on of the switches that conduct, switching energy per cycle for each segment
state, and control power.

Operation
---------

At each rising CLK edge the stage takes the duty of the DPWM's measured line for the select code, then integrates the
inductor and reservoir exactly over the high and the low phase. Each phase is a linear circuit with a fixed source
behind the on switch, the 4 ohm DCR, the 61 kohm winding shunt and the 50 mohm ESR, so the state is advanced by the
closed-form exponential of its 2 by 2 system. The integral of the squared current, which sets the conduction loss, is
taken by Simpson's rule from the exact midpoint. With the drivers off, the current freewheels through a body diode
of 0.7 V until it stops.

The sensor averages the high-side current of each cycle with its measured time constant and gain. The segment latch
sets when the averaged output reaches VREF, unless the controller holds it through ``seg_hold``.

============================  =====================================================================
Module                        Contents
============================  =====================================================================
``charger_model``             Top level, parameter file, controller, control power
``power_stage``               Phases, conduction and switching energy, PVDD energy
``tank``                      Inductor and reservoir, exact per phase
``dpwm_transfer``             Width = gain · code/256 · T + offset
``segment_sensor``            Averager, comparator at VREF, segment latch
``model_bench``               Whole charge and one window, figures as ``name = number``
============================  =====================================================================

The ``charger_model`` ports are ``clk``, ``pd``, ``nch[6:0]``, ``code[7:0]`` (the select lines), ``drv_en``,
``seg_en``, ``done`` and the reals ``vc`` (reservoir, inner node), ``il`` (current into the winding), ``e_in``
(energy from PVDD and VDD), ``e_conduction``, ``e_switching``, ``e_control`` and ``vsns``. The segment request is the
net ``seg_req``, which a testbench can force.

Parameters
----------

You give the parameter file with ``+params=FILE``. Each line is ``name = value`` in SI units, every parameter must be
given exactly once, and an unknown or unread line stops the run.

The model bench (``python3 -m divrise.model_bench``, bench ``model``) writes the file at the sign-off corner from three
short block simulations that include the corner's header and the signed-off netlists:

================================  ==================================================================================
Deck                              What it gives
================================  ==================================================================================
``benches/model_stage.sp``        R_on of both switches for the small segment and both segments, read where a
                                  switch is fully on, and switching energy per cycle against current at the
                                  N_ch = 16 and N_ch = 4 tracking currents (extracted stage, 4.1 us)
``benches/model_dpwm.sp``         DPWM widths at codes 10, 128 and 246 after the DNL bench's 20 us of settling,
                                  fitted to gain and offset, and the VDD power of the DPWM, ramp reference and bias
``benches/model_sensor.sp``       Averager peak against high-side current at 0.5 mW and 1.0 mW of sensed power,
                                  its time constant, and the VDD power of sensor, comparator, latch and clock monitor
================================  ==================================================================================

The control power is the two measured VDD powers plus an estimate for the controller's cells and the charger's kit
buffers, which are not simulated here: 1 pF switched once a cycle at VDD (3.2 uW at tt). The bench prints this part
as ``logic_power_estimate_uw``.

The logic bench uses the fixed file ``tests/cases/model_tt.params``, a copy of the bench's file at tt.

Figures
-------

The whole charge runs from PD release to the end of the hold at code 246, and its efficiency is the stored reservoir
and inductor energy over the energy drawn from PVDD and VDD. The window is the one of the transistor bench: four code
steps from the rising CLK edge at which the select lines first carry code 128, with energies sampled at the bounding
edges and the reservoir energy at its inner node. The transistor window reads 92.60 % at tt (91.30 % at ss_cold,
91.23 % at ss_hot and 93.28 % at ff_hot), and only tt is compared. The figures below come from ``signoff sim signoff/divrise.toml
model --corner CORNER`` by hand, before the bench's first CI run. Switching, control and tank energies are in uJ over
the whole charge at N_ch = 16.

============  ==========  =========  ==============  ===========  ==========  ===========
Corner        full16 %    win16 %    Conduction uJ   Switching    Control     Tank uJ
============  ==========  =========  ==============  ===========  ==========  ===========
tt            92.37       92.61      0.138           0.051        0.296       0.131
ss_cold       92.07       92.55      0.153           0.047        0.243       0.109
ss_hot        90.80       91.58      0.182           0.049        0.280       0.106
ff_hot        92.54       92.60      0.134           0.065        0.372       0.158
============  ==========  =========  ==============  ===========  ==========  ===========

Each corner's bench took 95 to 105 s of CPU. The stage deck takes about 10 s, the DPWM deck about 38 s and the sensor
deck about 48 s.

Sweep
-----

``make sweep`` runs the model bench at every corner through ``signoff sim`` and then the model at N_ch = 1, 2, 4, 8,
16, 32, 64 and 127. It writes ``build/sweep/efficiency.csv`` and ``build/sweep/efficiency.png``, the full-charge
efficiency against the mean input power of the charge.

Limits of the model
-------------------

The switching energy is a straight-line fit between two currents at code 128, so its dependence on the duty is not
modelled, and a fit that falls below zero at small currents is taken as zero. The sensor's gain is taken from a load
without ripple, since the sensor averages the high-side current. The reservoir's energy at the inner node and the
current into the winding follow the transistor bench's definition.
