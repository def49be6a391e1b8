* Tracking preset at the first pulse

* average the PWM line over 1 us to read the duty that this corner really gives
bduty duty_copy 0 v=v(xdut.pwm_s)
rduty duty_copy duty 1k
cduty duty 0 1n
btarget target 0 v=v(duty)*v(pvdd)/v(vdd)-itrack*rpreset

* hold the reservoir on the target and run the tracking current through the inductor until the first pulse
spreset target vout hold 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.05 ron=0.1 roff=1g
vhold hold_source 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+2n} 0)
rhold hold_source hold 50
ipreset 0 sw pwl(0 {itrack} {tpreset} {itrack} {tpreset+2n} 0)
