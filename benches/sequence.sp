* Ramp reference sequence as the controller steps it, for a PD release between 0.5 us and 1.0 us

* The synchroniser passes the release at the falling edge at 2 us, so PAR toggles from 3 us, RUN rises at 4 us and
* SLOW at 18 us, each 1 ns after its falling CLK edge, through kit buffers as in the charger.
vpar par_source 0 pulse(0 {vdd} 3.001u 1n 1n 999n 2u)
vrun run_source 0 pwl(0 0 4.001u 0 4.002u {vdd})
vslow slow_source 0 pwl(0 0 18.001u 0 18.002u {vdd})
rpar par_source par_in 50
rrun run_source run_in 50
rslow slow_source slow_in 50
xparbuf par_in 0 0 vdd vdd par sky130_fd_sc_hd__buf_1
xrunbuf run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xslowbuf slow_in 0 0 vdd vdd slow sky130_fd_sc_hd__buf_1
