* Stage-alone bench parts: supply, input cells, the stage under test and the inductor, up to the reservoir's node vout

* Stage supply with its lead, decoupling and ammeter
vsupply supply 0 {vdd}
rlead supply board 0.05
cdecouple board 0 100n
vipvdd board pvdd 0

* Input cells on their own supply, so that their energy stays out of the figure
vlogic logic 0 {vdd}
xbuf_pwm pwm_in 0 0 logic logic pwm sky130_fd_sc_hd__buf_2
xbuf_seg seg_in 0 0 logic logic seg sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 logic logic en sky130_fd_sc_hd__buf_2

* Stage under test, sense drain held at SW as the sensor holds it
xstage pvdd 0 pwm seg en sw sns stage
rsense sns sw 10

* Inductor, 100 uH with 4 ohm DCR and 61 kohm across the winding
vil sw winding 0
lmain winding tap 100u
rparallel winding tap 61k
rdcr tap vout 4
