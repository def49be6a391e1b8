# Divrise

Divrise is a charging macro for a SKY130 wireless microcontroller. It fills the 5 uF reservoir behind the radio's transmit burst from the 1.8 V supply through a synchronous buck whose duty code rises one LSB every N_ch switching cycles, from code 10 to code 246. The reservoir follows the duty, so it charges adiabatically instead of through a switch that wastes half the energy. A segmented power stage keeps the efficiency up at low power: only the small segment switches until the sensed input power crosses about 1.2 mW, and then the big segment joins it for the rest of the charge.

Every analog block is a transistor-level SPICE subcircuit on the SKY130 PDK, and the controller is synthesisable SystemVerilog that joins the ngspice transient through d_cosim on Icarus Verilog.

## Block diagram

```
 PD ──┬──► and2b ─► CLK gate ─┬─► phasegen ─► PH1/PH2 ─► iref ─ VBP ─┐
      │                       ├─► dpwm ◄─ code[7:0] ◄─┐              │
      ├─► bias ─► 2 uA to sensor, xcomp, dpwm, iref   │      dpwm ◄──┘
      │                       └─► controller ─────────┤
 NCH ─┴──────────────────────────► (sync, wake,       ├─► EN, SEG_EN ─► stage ─► SW ─► L ─► reservoir
                                    N_ch count, code,  │                  │
                                    DONE, SEG)  ◄── seg_req ◄─ seglatch ◄─ xcomp ◄─ sensor ◄─ sense FET
```

Kit standard cells (sky130_fd_sc_hd) buffer every signal between the controller and the analog blocks. The stage and its drivers run from PVDD and PVSS, and everything else from VDD and VSS, so the control power can be measured on its own.

## Ports

| Port | Direction | Description |
|---|---|---|
| PVDD, PVSS | supply | Power stage and its drivers, 1.62 V to 1.98 V |
| VDD, VSS | supply | Every other block, from the same supply as PVDD |
| CLK | input | 1 MHz clock, sets the switching frequency. PD gates it at the input |
| VREF | input | 1.145 V reference |
| PD | input | Power-down, high active, asynchronous |
| NCH0 to NCH6 | input | Ramp count N_ch, 1 to 127, sampled at wake. 0 is taken as 1 |
| SW | output | Switching node, to the off-chip 100 uH inductor |
| DONE | output | High once the code has reached 246 |
| SEG | output | High while the big segment switches |

## Operation

After PD falls, the bias, the ramp reference and the phase generator start at once, while the controller synchronises the release in two flip-flops and waits four more cycles. It then captures N_ch, enables the drivers and releases the segment latch, and the first pulse at code 10 follows at the next rising CLK edge, about 6 us after the release. Every register of the controller moves on the falling CLK edge, so the DPWM's code latch, which is open only while the capacitor array is in reset, always takes a code that has been stable for half a period.

The code rises by exactly one after N_ch complete cycles. Once the input power sensed through the 1 um sense PMOS crosses the comparator's threshold, the segment latch sets and the big segment joins the small one from the next falling edge on, for the rest of the charge. DONE rises when the code reaches 246, the last code holds for 64 more cycles while the inductor current decays, and then both switches open until PD.

| Controller parameter | Default | Use |
|---|---|---|
| START_CODE | 10 | Reset value of the code, so that a window bench can start mid-ramp |
| LAST_CODE | 246 | Code at which DONE rises |
| HOLD_CYCLES | 64 | Cycles the last code holds before both switches open |

## Results

The figures below come from `signoff run signoff/divrise.toml` on a fresh clone of the first-cut commit eaab162 (23 December 2026), every block simulated from its schematic with estimated wire loads. The reset test's figure comes from `signoff sim signoff/divrise.toml reset` on the commit that added it. A range is the spread over the five mismatch samples. Every row that is missed, or that gave no figure, stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Efficiency, N_ch = 16 window (%) | at least 85 | 76.8 | 93.2 | 92.7 | 79.4 |
| Window shift, N_ch = 16 (points) | at most 0.3 | 15.6 | 0.10 | 0.06 | 5.75 |
| SEG when the N_ch = 16 window opens (V) | at least 0.9 | 1.80 | 1.62 | 1.62 | 1.98 |
| Efficiency, N_ch = 64 window (%) | at least 70 | no figure | no figure (time-out) | 78.4 | 81.6 |
| Window shift, N_ch = 64 (points) | at most 0.3 | no figure | no figure | 1.99 | 33.9 |
| Highest SEG in the N_ch = 64 run (V) | at most 0.9 | 0.00 | no figure | 0.00 | 2.13 |
| Reservoir at DONE, N_ch = 1 (% of 246/256 VDD) | at least 80 | 77.9 | | | |
| Codes without exactly N_ch pulses | 0 | 3 | | | |
| DONE after wake, cycles less 236 N_ch | 0 | 0 | | | |
| Crossover input power, code 128 (mW) | 1.0 to 1.5 | 1.23 to 1.34 | 1.36 to 1.53 | 1.41 to 1.56 | 1.04 to 1.34 |
| Crossover input power, code 80 (mW) | 1.0 to 1.5 | 1.32 | 1.43 | 1.48 | 1.06 |
| Crossover input power, code 230 (mW) | 1.0 to 1.5 | no flip | no flip | 1.39 | no flip |
| DPWM DNL, codes 10 to 246 (LSB) | at most 0.5 | 0.18 to 0.38 | 0.11 to 0.44 | 0.12 to 0.49 | 0.51, four samples no figure |
| Code-246 reset margin (ns) | at least 25 | 86.1 | 72.5 | 76.1 | no figure |
| Power-down current, CLK running (uA) | at most 2 | | | | 0.22 empty, 0.12 full |
| PD release to first code-10 pulse (us) | at most 10 | 6.00 | 6.00 | 6.00 | 6.00 |
| Release after PD cut a code-200 pulse (us) | at most 10 | 6.00 | 6.00 | | |
| Control power (uW) | at most 160 | 59.6 | | | |
| Phase margin, worst loop (degrees) | at least 45 | 54.8 | 61.5 | 60.6 | no figure |
| Bias start-up (us) | at most 5 | 0.51 | 0.56 | 0.56 | 0.47 |
| High and low side both on (ns) | at most 0 | 0 | 0 | 0 | 0 |
| Controller outputs unknown after reset | 0 | 0 | | | |

In that run the N_ch = 64 bench had an 80-minute limit. It now stops at 40 minutes to keep CI inside its time, so CI gives it no figure (see `signoff/pending`). The segment state rises in the N_ch = 16 window at every corner and stays low through the N_ch = 64 run at tt and ss_hot. At ff_hot the big segment switched on 12 us after release, during the averager's start-up, which is an open fault. The model, the logic bench, the flow, the extracted stage and the layout are not built yet.

## Set-up

You need the tools of the project's machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on that machine. Then run:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the co-simulated controller (one build for each start code the benches use), the synthesised controller as kit-cell SPICE and the gm/ID and delay tables under `build/`. `make charge` runs a whole charge at the typical corner, and `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`, which `make test` prints first.

## Repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the `charger` top level |
| `rtl/` | Controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per row of the specification and of the project's own |
| `divrise/` | Measurement code (efficiency, DNL, crossover, release, pulses per code) |
| `scripts/` | Tables, synthesis and netlist generators |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review table and the record of design failures |
| `tests/` | Unit tests, their inputs and the planted faults |
