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

## Results

RESULTS_TABLE

## Set-up

You need the tools of the project's machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on that machine. Then run:

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the co-simulated controller, the synthesised controller as kit-cell SPICE and the gm/ID and delay tables under `build/`. `make charge` runs a whole charge at the typical corner, and `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items of `signoff/pending`, which `make test` prints first.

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
