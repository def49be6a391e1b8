# Divrise

Divrise is a charging macro for a SKY130 wireless microcontroller. It fills the 5 uF reservoir behind the radio's transmit burst from the 1.8 V supply through a synchronous buck whose duty code rises one LSB every N_ch switching cycles, from code 10 to code 246. The reservoir follows the duty, so it charges adiabatically instead of through a switch that wastes half the energy. A segmented power stage keeps the efficiency up at low power: only the small segment switches until the sensed input power crosses about 1.2 mW, and then the big segment joins it for the rest of the charge.

Every analog block is a transistor-level SPICE subcircuit on the SKY130 PDK, and the controller is synthesisable SystemVerilog that joins the ngspice transient through d_cosim on Icarus Verilog.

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

The DPWM and its ramp reference were redesigned after the first cut's review (reset-then-set pulse logic, a kicked zero-code replica and a full-scale replica loop, see `doc/dpwm.rst`), the stage is drawn, the sensor is cascoded and its comparator clocked, the clock monitor is added, and the driver enable waits for PWM low. The window benches clamp the reservoir on a tracking target that follows SEG through the segment decision, with each corner's tank resistance from the stage-alone calibration bench `tankcal`, run by hand (no row uses it, so `signoff run` leaves it out). All charger figures are on the stage's schematic, not its extraction; the stage16 row alone is on the extracted stage.

Rows marked CI come from the CI run of commit 5812d03 (`.ci/run` in a fresh clone with an empty HOME, 8 cores; the later commits change documents, the pending list and `make charge` only): it took 5213 s of wall time, and its 97 simulation runs took about 545 minutes summed, one ngspice thread each, from the start and end times of their run folders, because report.json gives each check's wall time only (4509 s for the charger's rows, 528 s for the stage's). For its first 15 minutes nine more hand runs shared the 8 cores. That is over the 30-minute aim, the 45-minute bound and the 240 CPU-minutes (`signoff/pending`, `ci_time`). Rows marked hand are runs of `signoff sim signoff/divrise.toml BENCH --corner CORNER`: the nominal DNL figures with `--samples 0` on 5812d03's DPWM, and the sample spreads and the crossover on acacf75, whose DPWM, ramp reference, sensor and stage are the ones here (the crossover before this DPWM). A range is the spread over five mismatch samples. The rows CI cannot finish stand in `signoff/pending` with these figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| N_ch = 16 window efficiency (%), CI | at least 85 | 92.99 | 92.59 | 91.99 | 90.66 |
| Window figure shift, one step later (points), CI | at most 0.3 | 0.198 | 0.246 | 0.238 | 0.580 |
| SEG when the N_ch = 16 window opens (V), CI | at least 0.9 | 1.80 | 1.62 | 1.62 | 1.98 |
| Staircase settle over the N_ch = 16 window (%), CI | within 5 | +12.9 | +6.1 | +10.8 | -32.7 |
| Codes 127 to 129 without exactly 16 pulses, CI | 0 | 0 | 0 | 0 | 0 |
| Ramp cut for one cycle: edges without a pulse, stray pulses, CI | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Clock stop: time the stage stays enabled (us), CI | 1.5 to 6 | 3.27 | 4.42 | 4.14 | 2.51 |
| Clock stop: reservoir charge lost in 20 us (nC), CI | at most 200 | 56.0 | 86.6 | 73.6 | 30.8 |
| Clock stop: both switches off after 6 us, CI | gates off | met | met | met | met |
| PD release to the first valid code-10 pulse (us), CI | at most 10 | 6.00 | 6.01 | 6.01 | 6.00 |
| Power-down current, CLK running (uA), CI | at most 2 | | | | 0.23 |
| Control power, VDD pin (uW), CI | at most 160 | 71.2 | | | |
| Bias start-up (us), CI | at most 5 | 0.51 | 0.56 | 0.56 | 0.47 |
| Both switches on together (ns), CI | 0 | 0 | 0 | 0 | 0 |
| Stage alone, extracted, N_ch = 16 window (%), CI | at least 85 | 96.17 | 95.75 | 95.52 | 96.10 |
| DPWM DNL, codes 10 to 246 (LSB), hand | at most 0.5 | 0.20 nominal; samples 0.16 to 0.46, one 1.11 | | | |
| Duty error at codes 10, 128, 246, no mismatch (LSB), hand | within 2 | -1.24, -0.26, -0.92 | | | |
| Code-246 width less 246 LSB, five samples (LSB), hand | within 2 | -7.7 to +3.0 | | | |
| Code-246 margin to the next edge (ns), hand | | 37.3 nominal; samples 22 to 64 | | | |
| Stray DPWM pulses, DNL bench, hand | 0 | 0 | | | |
| Ramp reference loop, margin from a step (degrees), CI of 60b04e7 | at least 45 | 83 | no ratio | no ratio | |
| Crossover input power, before this DPWM (mW), hand | 1.0 to 1.5 | 1.36 | 1.42 | 1.51, samples 1.48 to 1.60 | 1.16 |
| Tank at code 128, small segment: R (ohm), level less code/256 (mV), hand | | 18.00, -0.4 | 20.82, +0.1 | 22.69, +0.2 | 16.81, +0.2 |
| Tank at code 128, both segments: R (ohm), level less code/256 (mV), hand | | 8.49, +0.6 | 9.87, +1.2 | 9.93, +0.4 | 7.81, +0.4 |

The tank rows are the fit of `python3 -m divrise.measure tank` to hand runs of `tankcal` (R from SW to the calibration's clamp). With the segment-following preset the big segment is on when the N_ch = 16 window opens at every corner; the settle rows still miss, because the DPWM's level in the first 10 us after the first pulse is not yet the settled one the preset takes, and at ff_hot a stray DPWM pulse from a falling CLK edge follows the segment flip (Design failures, `doc/failures.rst`). The whole charge at tt did not finish in 110 minutes by hand beside seven to nine other runs, and the model, the logic bench and the flow are not built yet.

## Set-up

You need the tools of the project's machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on that machine. Then run:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the co-simulated controller (one build for each start code the benches use), the synthesised controller as kit-cell SPICE, the gm/ID and delay tables and the stage's layout (`build/layout/stage.gds`) under `build/`. `make charge` runs a whole charge at the typical corner (it did not finish in 110 minutes by hand beside seven to nine other runs), and `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`, which `make test` prints first.

## Repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the `charger` top level |
| `rtl/` | Controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per row of the specification and of the project's own, the shared board, tracking preset and solver options, and the stage-alone tank calibration (`tankcal`) whose figures the tracking preset takes |
| `divrise/` | Measurement code (efficiency, DNL, crossover, release, pulses per code) |
| `scripts/` | Tables, synthesis and netlist generators, and the configuration of `make charge` (the sign-off's, with the charge bench at 180 minutes) |
| `layout/` | The stage's layout script and its picture script |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items |
| `doc/` | Design review table and the record of design failures |
| `tests/` | Unit tests, their inputs and the planted faults |
