* Bench board

* supplies with 50 mohm leads, 100 nF decoupling and ammeters at the pins
vsupply supply 0 {vdd}
rlead supply board 0.05
cdecouple board 0 100n
vipvdd board pvdd 0
vivdd board vdd 0

* clock from a 50 ohm source with 2 ns edges, rising at 0.5 us and every 1 us after
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 50

* reference from a 100 ohm source, 1 nF at the pin
vreference reference_source 0 {vref}
rreference reference_source vref 100
creference vref 0 1n

* inductor, 100 uH with 4 ohm DCR and 61 kohm across the winding for Q = 60 at 1 MHz
vil sw winding 0
l1 winding tap 100u
rparallel winding tap 61k
rdcr tap vout 4

* reservoir, 5 uF with 50 mohm ESR, inner node vc
resr vout vc 0.05
creservoir vc 0 5u
