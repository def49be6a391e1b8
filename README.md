# Divrise

Divrise is a charging macro for a SKY130 wireless microcontroller. It fills the 5 uF reservoir behind the radio's transmit burst from the 1.8 V supply through a synchronous buck whose duty code rises one LSB every N_ch switching cycles, from code 10 to code 246. The reservoir follows the duty, so it charges adiabatically instead of through a switch that wastes half the energy. A segmented power stage keeps the efficiency up at low power: only the small segment switches until the sensed input power crosses about 1.2 mW, and then the big segment joins it for the rest of the charge.

Every analog block is a transistor-level SPICE subcircuit on the SKY130 PDK, and the controller is synthesisable SystemVerilog that joins the ngspice transient through d_cosim on Icarus Verilog and is placed and routed on sky130_fd_sc_hd by the OpenROAD flow. A real-number SystemVerilog model of the whole charger, with parameters from block simulations at each corner, gives the full-charge efficiency (`doc/model.rst`). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 PD ──┬──► and2b ─► CLK gate ─┬─► clkmon ─► clock present ─┐
      │                       ├─► dpwm ◄─ code[7:0] ◄─┐    │
      ├─► bias ─► 2 uA to sensor, xcomp, dpwm, iref   │    │   dpwm ◄─ VBP ◄─ iref (full-scale replica)
      │                       └─► controller ─────────┤    ▼
 NCH ─┴──────────────────────────► (sync, wake,       ├─► EN, SEG_EN ─► stage ─► SW ─► L ─► reservoir
                                    N_ch count, code,  │                  │
                                    DONE, SEG)  ◄── seg_req ◄─ seglatch ◄─ xcomp ◄─ sensor ◄─ sense FET
```

Kit standard cells (sky130_fd_sc_hd) buffer every signal between the controller and the analog blocks. The stage and its drivers run from PVDD and PVSS, and everything else from VDD and VSS, so the control power can be measured on its own. The stage's EN is the controller's driver enable and the clock monitor's clock-present output together, so both switches open when CLK stops mid-charge.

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

After PD falls, the bias, the ramp reference and the clock monitor start at once, while the controller synchronises the release in two flip-flops and waits four more cycles. The controller also sequences the ramp reference: its full-scale replica runs on alternate cycles (PAR), the preset holds VBP until RUN rises two falling edges after the synchroniser, and the charge pump drops to its low gain (SLOW) from the sixteenth. The controller then captures N_ch, enables the drivers and releases the segment latch, and the first pulse at code 10 follows at the next rising CLK edge, about 6 us after the release. Every register of the controller moves on the falling CLK edge except the DPWM's select register, which takes the code at the rising edge, while the DPWM's one-shot holds the array in reset.

Each DPWM pulse starts where the one-shot ends and ends at the trip, which a hold node keeps until the next one-shot, so no upset of a storage node can start a pulse (`doc/dpwm.rst`).

The code rises by exactly one after N_ch complete cycles. Once the input power sensed through the 1 um sense PMOS crosses the threshold of the comparator, which decides at each rising CLK edge, and the segment latch has been held for eight cycles after the first pulse, the latch sets and the big segment joins the small one from the next falling edge on, for the rest of the charge. DONE rises when the code reaches 246, the last code holds for 64 more cycles while the inductor current decays, and then both switches open until PD.

| Controller parameter | Default | Use |
|---|---|---|
| START_CODE | 10 | Reset value of the code, so that a window bench can start mid-ramp |
| LAST_CODE | 246 | Code at which DONE rises |
| HOLD_CYCLES | 64 | Cycles the last code holds before both switches open |
| SETTLE_CYCLES | 8 | Falling edges after the first pulse that the segment latch is held |
| PRESET_CYCLES | 2 | Falling edges after the synchroniser before the ramp reference's preset lets go (RUN) |
| FAST_CYCLES | 16 | Falling edges after the synchroniser before the ramp reference's pump drops to its low gain (SLOW) |

## Results

Every charger bench simulates the drawn stage from its extraction, with the parallel fingers merged (`scripts/merge_fingers.py`), and every other block from its schematic. The DPWM and its ramp reference hold no latch (99 and 112 MOS devices, `doc/dpwm.rst`); the controller sequences the ramp reference and drives the DPWM's select lines. The window benches clamp the reservoir on a tracking target that follows SEG through the segment decision, with each corner's tank resistance from the stage-alone calibration bench `tankcal`, run by hand (no row uses it, so `signoff run` leaves it out).

Figures come from the CI run of commit 03ffe08 (`.ci/run` in a fresh clone with an empty HOME, 8 cores), which took about 4300 s (from the start of the run to its log's last line; make stopped at the charger's verdict before printing the wall time) and ended SIGNOFF FAIL for the charger, on one row alone: in the whole charge, code 134 got no pulse (the stage-enable latch's upset), which that commit's pending list did not hold and the next one does. Its four planted faults were caught, and the stage ended SIGNOFF PASS. A range is the spread over five mismatch samples. The DNL bench's project rows (duty errors, code-246 margin) are judged over tt's samples; the other corners' figures are printed for reference. The generated tables of the datasheet (`doc/results.rst`) still give every row of the CI run of c9d0612; the crossover rows now count the whole VDD pin but for the controller's own cells.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| N_ch = 16 window efficiency (%) | at least 85 | 92.41 | 91.23 | 91.11 | 93.10 |
| N_ch = 16 window shift, one step later (points) | at most 0.3 | 0.024 | 0.862 | 0.007 | 0.055 |
| SEG when the N_ch = 16 window opens (V) | at least 0.9 | 1.80 | 1.62 | 1.62 | 1.98 |
| Staircase settle over the N_ch = 16 window (%) | within 5 | +5.3 | -12.5 | -1.4 | +63.8 |
| Codes 127 to 129 without exactly 16 pulses (win16) | 0 | 0 | 0 | 0 | 0 |
| N_ch = 64 window efficiency (%) | at least 70 | 74.62 | 41.15 | 70.91 | 77.13 |
| N_ch = 64 window shift, one step later (points) | at most 0.3 | 4.89 | 34.95 | 1.80 | 0.61 |
| Staircase settle over the N_ch = 64 window (%) | within 5 | -16.6 | -82.3 | -20.9 | -3.6 |
| Highest SEG up to the N_ch = 64 window's end (V) | at most 0.9 | 0.00 | 1.64 | 0.00 | 0.00 |
| Whole charge at N_ch = 1: reservoir at DONE, share of 246/256 VDD (%) | at least 80 | 80.98 |  |  |  |
| Whole charge: codes without exactly one pulse; DONE cycle less 236 | 0; 0 | 1; 0 |  |  |  |
| Whole charge: code steps whose width does not rise | 0 | 1 |  |  |  |
| Whole charge: low-side gate, high-side gate at the end (V) | at most 0.3; at least 1.5 | -0.00; 1.80 |  |  |  |
| Full charge at N_ch = 16, model (%) | at least 85 | 92.25 | 92.03 | 90.89 | 92.33 |
| Model's N_ch = 16 window against the transistors' at tt (points) | within 2 | 0.006 (92.40 against 92.41) | | | |
| Crossover input power at code 128, five samples (mW) | 1.0 to 1.5 | 1.208 to 1.319 | 1.242 to 1.375 | 1.285 to 1.359 | 1.058 to 1.169 |
| Crossover input power at code 80 (mW) | 1.0 to 1.5 | 1.245 | 1.315 | 1.324 | 1.149 |
| Crossover input power at code 230 (mW) | 1.0 to 1.5 | 1.310 | 1.326 | 1.368 | 1.156 |
| Crossover input power at N_ch = 1 from an empty reservoir (mW) | 1.0 to 1.5 | 1.340 | 1.351 | 1.333 | 1.151 |
| DPWM DNL, codes 10 to 246, five samples (LSB) | at most 0.5 | 0.143 to 0.421 | 0.089 to 0.290 | 0.119 to 0.469 | 0.445 to 0.613 |
| DNL bench: stray pulses; missing codes | 0; 0 | 0; 0 |  |  |  |
| Duty error at code 10, five samples (LSB) | within 2 | -1.28 to +0.05 |  |  |  |
| Duty error at code 128, five samples (LSB) | within 2 | -1.95 to +0.67 |  |  |  |
| Duty error at code 246, five samples (LSB) | within 2 | -2.42 to +1.73 |  |  |  |
| Code-246 margin to the next edge, five samples (ns) | at least 25 | 25.8 to 42.0 |  |  |  |
| Ramp cut for one cycle: edges without a pulse; stray pulses | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| Clock stop: time the stage stays enabled (us) | 1.5 to 6 | 3.27 | 4.42 | 4.14 | 2.51 |
| Clock stop: reservoir charge lost in 20 us (nC) | at most 200 | 56.3 | 75.5 | 71.1 | 43.1 |
| Clock stop: high-side gate at least; low-side gate at most, after 6 us (V) | 1.5; 0.3 | 1.80; 0.00 | 1.62; 0.00 | 1.62; 0.00 | 1.98; 0.00 |
| PD release to the first valid code-10 pulse (us) | at most 10 | 6.00 | 7.01 | 6.01 | 8.00 |
| Re-release after a PD cut at code 200 to the first settled pulse (us) | at most 10 | 8.00 | 12.01 | 12.01 | 12.00 |
| Power-down current, CLK running, reservoir empty and full (uA) | at most 2 |  |  |  | 0.26 to 0.37 |
| Control power, VDD pin, ten cycles from 8.5 us (uW) | at most 160 | 82.60 |  |  |  |
| Synthesised controller's output edges off the RTL's | 0 | 0 |  |  |  |
| Bias start-up (us) | at most 5 | 0.51 | 0.56 | 0.56 | 0.47 |
| Both switches on together (ns) | 0 | 0 | 0 | 0 | 0 |
| Ramp reference loop, margin from a step (degrees) | at least 45 | 85 | no step above the noise | no step above the noise | not read (no sensor crossing) |
| Sensor loop at its three bias points (degrees) | at least 45 | 94, 65, 59 | 82, 69, 65 | 87, 65, 61 | no crossing, 67, 56 |
| Sensor loop with 10 mA in the small segment (degrees) | at least 45 | 57.2 | 88.2 | 64.1 | 53.3 |
| Controller self-checking bench, failures (RTL with the model) | 0 | 0 |  |  |  |
| Controller outputs unknown after reset | 0 | 0 |  |  |  |
| Controller layout: routing, DRC and antenna violations; worst slack (ns) | 0; at least 0 | 0.000; 0.121 |  |  |  |
| Stage alone, extracted, N_ch = 16 window (%) | at least 85 | 96.07 | 95.73 | 95.51 | 96.16 |

Rows that miss stand in `signoff/pending` with these figures and their causes where found (Design failures, `doc/failures.rst`). The sensor loop at 10 mA in the small segment, the current that N_ch = 1 reaches before the crossover, is judged by its own row (bench sensor10), since the stability bench's run at ff_hot gives no value while its lowest bias point has no unity-gain crossing.

### Simulation cost

The CI run of 03ffe08 took about 4300 s on 8 cores and that of f0a0744 5092 s, against the 30-minute aim and the 45-minute bound (`ci_time` in `signoff/pending`). Both hold the N_ch = 1 crossover bench (four 50 us whole-charger runs) and the crossover benches' second deck beside the runs of the CI run of c9d0612, which took 4050 s and summed to about 500 CPU-minutes, one ngspice thread each, against the 240 that would let a 2-core machine land. The table below is that earlier run's, from the start and end times of its run folders, since report.json gives each check's wall time only.

| Bench | Runs | CPU-minutes | Longest run (minutes) |
|---|---|---|---|
| dnl | 20 | 161 | 8.6 |
| win64 | 4 | 110 | 29.4 |
| win16 | 4 | 54 | 14.5 |
| charge | 1 | 38 | 37.5 |
| crossover | 20 | 36 | 2.0 |
| release_cut | 4 | 14 | 3.7 |
| release | 4 | 11 | 3.5 |
| stability | 4 | 11 | 3.1 |
| clkstop | 4 | 11 | 3.0 |
| pdcurrent | 1 | 10 | 9.6 |
| ctrlpower (two runs) | 1 | 7.7 | 7.7 |
| crossover80, crossover230 | 8 | 16 | 2.2 |
| model | 4 | 7 | 1.9 |
| stage16 (stage configuration) | 4 | 6 | 1.7 |
| flow (two cores) | 1 | 1.7 wall | 1.7 |
| rampcut, overlap, startup, logic, reset | 14 | 3 | 0.5 |

The DPWM and its ramp reference hold 99 and 112 MOS devices. In the DNL bench at tt they cost 475 to 504 s of analysis time for 257.6 us (ngspice's `rusage` in the five samples' logs, beside seven other runs), 1.8 to 2.0 s of CPU per simulated us against the 1 s aimed at. The whole charger costs about 6.6 s per simulated us at tt (about 1,000 MOS devices, 2.4 ms and 2,800 Newton iterations a us, by hand over 40 us of win16), set by the switching events and the device count: maximum steps of 5, 10 and 20 ns took the same iterations. The signoff runs start in the order of the specification's rows, so the 38-minute whole charge starts only when the first N_ch = 16 window ends, 13 minutes in, and with the N_ch = 64 windows it sets the wall time. The CI run of 2ab0750 (4198 s) differed only in the DNL bench's step, 6 ns then, which saved 20 CPU-minutes but read 0.3 LSB short at ss_hot's top codes (Design failures).

## Set-up

You need the tools of the project's machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on that machine. Then run:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the co-simulated controller (one build for each start code the benches use), the synthesised controller as kit-cell SPICE, the gm/ID and delay tables, the stage's layout (`build/layout/stage.gds`) and its extraction with the parallel fingers merged (`build/stage_merged.spice`) under `build/`. `make charge` runs a whole charge at the typical corner, `make flow` places and routes the controller (`flow/`), `make sweep` runs the model over N_ch at every corner, `make datasheet` regenerates the datasheet's tables and plots from a sign-off run, and `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`, which `make test` prints first.

## Repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the `charger` top level |
| `rtl/` | Controller and its d_cosim wrapper |
| `model/` | Real-number model of the charger, one module a block, around the controller's RTL |
| `flow/` | OpenROAD flow settings, constraints and script for the controller |
| `benches/` | ngspice testbenches, one per row of the specification and of the project's own, the shared board, tracking preset, ramp reference sequence and solver options, and the stage-alone tank calibration (`tankcal`) whose figures the tracking preset takes |
| `divrise/` | Measurement code (efficiency, DNL, crossover, release, pulses per code), the model and control-power command benches and the flow's report reader |
| `scripts/` | Tables, synthesis and netlist generators, the merge of the extracted stage's parallel fingers, the model sweep and the datasheet's generators |
| `layout/` | The stage's layout script and its picture script |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items |
| `doc/` | Datasheet (`doc/datasheet.rst`, its generated results and plots), block notes, design review table and the record of design failures |
| `tests/` | Unit tests, their inputs and the planted faults |
