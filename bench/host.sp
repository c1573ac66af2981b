* host of the settle mode: a rising edge of over, outside a settle pulse and its hold-off, ramps the
* excitation off, pulses settle for 0.5 ms 20 us later, holds off for 1 ms, then ramps the excitation on
vhost_zero host_zero 0 0

* armed once over has been low outside a pulse, so an over still high at the end of the hold-off
* starts nothing until it falls and rises again
chost_armed host_armed 0 1n
rhost_armed host_armed 0 1g
bhost_armed 0 host_armed i = v(host_busy) > 0.5 ? -1m*v(host_armed) : (v(over) < {vdd/2} ? 1m*(1 - v(host_armed)) : 0)
bhost_edge host_edge 0 v = v(over)/{vdd}*v(host_armed)

ahost_ramp host_edge host_zero host_zero host_ramp host_ramp_shot
.model host_ramp_shot oneshot(cntl_array=[0 1] pw_array=[20u 20u] clk_trig=0.5 pos_edge_trig=true
+ out_low=0 out_high=1 rise_time=1u fall_time=1u retrig=false)
ahost_pulse host_ramp host_zero host_zero host_pulse host_pulse_shot
.model host_pulse_shot oneshot(cntl_array=[0 1] pw_array=[0.5m 0.5m] clk_trig=0.5 pos_edge_trig=false
+ out_low=0 out_high=1 rise_time=1u fall_time=1u retrig=false)

* settle after reset, from the deck's own reset_hold (0 or 1), then the hold-off after every release
bhost_level host_level 0 v = max(v(host_pulse), v(reset_hold))
ahost_hold host_level host_zero host_zero host_hold host_hold_shot
.model host_hold_shot oneshot(cntl_array=[0 1] pw_array=[1m 1m] clk_trig=0.5 pos_edge_trig=false
+ out_low=0 out_high=1 rise_time=1u fall_time=1u retrig=false)
bhost_busy host_busy 0 v = max(max(v(host_ramp), v(host_level)), v(host_hold))

* settle pin through the host's output resistance
bhost_settle host_settle 0 v = {vdd}*v(host_level)
rhost_settle host_settle settle 1k

* excitation envelope, off in 10 us, back on over 0.1 ms
chost_env env 0 1n
rhost_env env 0 1g
bhost_env 0 env i = v(host_busy) > 0.5 ? -100u*v(env) : 10u*(1 - v(env))
