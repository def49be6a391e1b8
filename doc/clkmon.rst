Clock monitor
=============

Design
------

The clock monitor (spice/clkmon.sp) keeps the power stage enabled only while CLK is running. Every rising CLK edge tops up a 1 pF MIM hold capacitor to VDD, and a 3.2 Mohm high-po resistor discharges it. While the clock runs, the hold node droops to about 0.7 VDD between edges and the output OK stays high. When CLK stops, the hold node falls through the level detector's threshold about 3 us after the last edge, and OK falls. In the charger, OK is the third input of the kit AND gate (and3b) that forms the stage's EN from PD and the controller's driver enable, so both switches open and the low side cannot drain the reservoir through the inductor.

The refresh is a pulse of 3 to 14 ns after each rising edge, formed by a NAND of CLK and its delayed inverse. A clock stuck high therefore times out like a clock stuck low. A monitor that refreshed on the CLK level would hold the stage on for as long as CLK stayed high.

====  =========  ==============================================================
Port  Direction  Description
====  =========  ==============================================================
VDD   supply     Control supply
VSS   supply     Control ground
CLK   input      Clock after the PD gate (``clk_a`` in the charger)
PD    input      Power-down, high active
OK    output     Clock present, high while rising CLK edges come less than about 3 us apart
====  =========  ==============================================================

Power-down and release
----------------------

PD clears the hold node and blocks the refresh, so OK is low and the block draws leakage only. The charger gates CLK with PD at its input, so the first gated rising edge after PD release sets OK, at most 1 us after the release. That is well before the controller enables the drivers, about 6 us after the release, so the release time does not change.

Clock stop
----------

The testbench ``clkstop`` runs the whole charger from code 200 at N_ch = 16, with the reservoir and inductor preset to tracking. CLK stops high after its rising edge at 16.5 us, the tenth pulse at code 200. You can run it with ``signoff sim signoff/divrise.toml clkstop --corner tt``. It prints these figures:

==========================  ==========================================================================
Figure                      Meaning
==========================  ==========================================================================
``t_off_us``                Time the stage stays enabled after the last CLK edge
``high_gate_min``           Lowest small high-side gate, from 6 us after the stop to the end of the run
``low_gate_max``            Highest small low-side gate over the same time
``high_big_min``            The same for the big high-side gate
``low_big_max``             The same for the big low-side gate
``q_lost_nc``               Reservoir charge lost in the 20 us after the stop, at the capacitor's inner node
``q_lost_pct``              The same as a share of the charge held at the stop
``reverse_peak_ma``         Largest current drawn back out of the reservoir through the inductor
``sw_max``                  Highest SW voltage after the stop
==========================  ==========================================================================

Results
-------

The figures below come from ``signoff sim signoff/divrise.toml clkstop`` at each corner, with every block simulated from its schematic. Every gate held its switch off, high-side gates at the supply and low-side gates below 0.3 mV.

========  ========  =========  ==========  ===============  ======
Corner    t_off_us  q_lost_nc  q_lost_pct  reverse_peak_ma  sw_max
========  ========  =========  ==========  ===============  ======
tt        3.27      53.1       0.79        25.8             2.76
ss_cold   4.42      90.1       1.48        30.9             2.73
ss_hot    4.14      76.0       1.25        26.8             2.54
ff_hot    2.51      34.4       0.46        21.0             2.81
========  ========  =========  ==========  ===============  ======

On its own the monitor draws 0.62 uA at tt (1.1 uW), measured in a block testbench that is not kept in the project, and 0.2 nA in power-down at ff_hot. With the monitor in, ``ctrlpower`` reads 61.5 uW at tt against 59.6 uW without it. Part of that difference comes from the inductor and reservoir, which were in a different state in that testbench's window, because the drivers were enabled half a cycle earlier in the run with the monitor. The release time stays at 6.00 us at every corner, and the power-down current at ff_hot stays at 0.22 uA with the reservoir empty and 0.12 uA with it full.

With a clock stuck high, a monitor that refreshes on the CLK level never times out. That fault was simulated at tt: the low side stayed on through the run and the reservoir lost 697 nC in the 20 us after the stop, against 53 nC with the monitor as built.

Between the stop and the time-out the low side stays on, so the inductor current reverses and grows to the reverse peak. Once both switches are open, that current flows back to PVDD through the high-side PMOS's drain junction, and SW rises to between 2.5 and 2.8 V for about 2 us. That is above the operating range of the 1.8 V devices. The same junction conducts in every dead time, but only for nanoseconds.

Open points
-----------

A restart of CLK after a stop, without PD, was not simulated. The first rising edge sets OK again, and the controller resumes from the state it held. The resistor (3.2 mm of 0.35 um high-po poly) sets most of the block's area, and no layout has been drawn.
