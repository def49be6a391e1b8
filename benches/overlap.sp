* Power stage overlap and dead time
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp

* Supply
vsupply supply 0 {vdd}
rsupply supply pvdd 0.2
cdecouple pvdd 0 10n

* Stage under test
xstage pvdd 0 pwm seg en sw sns stage

* Sense drain returned to SW, as the sensor holds it
rsense sns sw 10

* Inductor and reservoir
lmain sw coil 100u
rdcr coil out 4
rcore sw coil 61k
resr out inner 50m
creservoir inner 0 5u
.ic v(inner)={vdd/2}
.csparam vdd={vdd}

* Input cells
xbuf_pwm pwm_in 0 0 pvdd pvdd pwm sky130_fd_sc_hd__buf_2
xbuf_seg seg_in 0 0 pvdd pvdd seg sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 pvdd pvdd en sky130_fd_sc_hd__buf_2

* Code 10, 246 and 128 pulses, then the 29 ns gap
vpwm pwm_source 0 pwl(0 0
+ 1u 0 1.002u {vdd} 1.039u {vdd} 1.041u 0
+ 2u 0 2.002u {vdd} 2.039u {vdd} 2.041u 0
+ 3u 0 3.002u {vdd} 3.961u {vdd} 3.963u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0
+ 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0
+ 6u 0 6.002u {vdd} 6.961u {vdd} 6.963u 0
+ 7u 0 7.002u {vdd} 7.039u {vdd} 7.041u 0
+ 8u 0 8.002u {vdd} 8.971u {vdd} 8.973u 0
+ 9u 0 9.002u {vdd} 9.5u {vdd} 9.502u 0)
rpwm pwm_source pwm_in 50

* SEG in a gap, in a pulse, at a falling and at a rising PWM edge
vseg seg_source 0 pwl(0 0
+ 1.5u 0 1.502u {vdd}
+ 4.25u {vdd} 4.252u 0
+ 5.7u 0 5.702u {vdd}
+ 6.961u {vdd} 6.963u 0
+ 7u 0 7.002u {vdd})
rseg seg_source seg_in 50

* EN off and on again within a pulse
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 9.2u {vdd} 9.202u 0 9.35u 0 9.352u {vdd})
ren en_source en_in 50

* Gate states at 0.3 V from the rails
bhigh high_drive 0 v=max(v(pvdd)-0.3-v(xstage.gate_p_small), v(pvdd)-0.3-v(xstage.gate_p_big))
blow low_drive 0 v=max(v(xstage.gate_n_small)-0.3, v(xstage.gate_n_big)-0.3)
bboth both_on 0 v=u(v(high_drive))*u(v(low_drive))

.control
save v(sw) v(high_drive) v(low_drive) v(both_on)
tran 0.2n 10u 0 0.5n
let failed = 0
let half = 0.5 * vdd

* Integrate the overlap
let overlap = -1
meas tran overlap integ v(both_on) from=0.4u to=10u
if overlap < 0
  echo "measure overlap failed"
  let failed = failed + 1
end
let overlap_ns = overlap * 1e9

* Check each rising edge
let dead_rise = 1
foreach edge 1u 2u 3u 4u 5u 6u 7u 8u 9u
  let low_off = -1
  let high_on_at = -1
  let sw_up = -1
  meas tran low_off when v(low_drive)=0 fall=1 td=$edge
  meas tran high_on_at when v(high_drive)=0 rise=1 td=$edge
  meas tran sw_up when v(sw)=$&half rise=1 td=$edge
  if low_off < 0 or high_on_at < 0 or sw_up < 0
    echo "rising edge at $edge not seen"
    let failed = failed + 1
  else
    let gap = high_on_at - low_off
    if gap < dead_rise
      let dead_rise = gap
    end
  end
end

* Check each falling edge
let dead_fall = 1
foreach edge 1.039u 2.039u 3.961u 4.5u 5.5u 6.961u 7.039u 8.971u 9.5u
  let high_off = -1
  let low_on_at = -1
  let sw_down = -1
  meas tran high_off when v(high_drive)=0 fall=1 td=$edge
  meas tran low_on_at when v(low_drive)=0 rise=1 td=$edge
  meas tran sw_down when v(sw)=$&half fall=1 td=$edge
  if high_off < 0 or low_on_at < 0 or sw_down < 0
    echo "falling edge at $edge not seen"
    let failed = failed + 1
  else
    let gap = low_on_at - high_off
    if gap < dead_fall
      let dead_fall = gap
    end
  end
end

* Measure the code-10 pulses at SW
let sw_pulse = 1
foreach edge 1u 2u 7u
  let sw_start = -1
  let sw_end = -1
  meas tran sw_start when v(sw)=$&half rise=1 td=$edge
  meas tran sw_end when v(sw)=$&half fall=1 td=$edge
  if sw_start < 0 or sw_end < sw_start
    echo "code-10 pulse at $edge not seen at SW"
    let failed = failed + 1
  else
    if sw_end - sw_start < sw_pulse
      let sw_pulse = sw_end - sw_start
    end
  end
end

* Measure the short gaps at SW
let sw_gap = 1
foreach edge 3.961u 6.961u 8.971u
  let sw_start = -1
  let sw_end = -1
  meas tran sw_start when v(sw)=$&half fall=1 td=$edge
  meas tran sw_end when v(sw)=$&half rise=1 td=$edge
  if sw_start < 0 or sw_end < sw_start
    echo "gap at $edge not seen at SW"
    let failed = failed + 1
  else
    if sw_end - sw_start < sw_gap
      let sw_gap = sw_end - sw_start
    end
  end
end

* Print figures only when every measure ran
let dead_rise_ns = dead_rise * 1e9
let dead_fall_ns = dead_fall * 1e9
let sw_pulse_ns = sw_pulse * 1e9
let sw_gap_ns = sw_gap * 1e9
echo "missed_edges = $&failed"
if failed = 0
  echo "overlap_ns = $&overlap_ns"
  echo "dead_rise_ns = $&dead_rise_ns"
  echo "dead_fall_ns = $&dead_fall_ns"
  echo "sw_pulse_ns = $&sw_pulse_ns"
  echo "sw_gap_ns = $&sw_gap_ns"
else
  echo "figures withheld because a measure failed"
end
.endc
.end
