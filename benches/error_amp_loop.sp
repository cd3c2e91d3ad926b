* hamfly error amplifier loop gain through its Type III network
.param code=0 vout0=1.2 vc0={0.15+0.3*vout0/vin}

.include ea_hold.inc
xea_loop fb vref vc sum probe_x vctl ibias vctl 0 error_amp

* break between the summing node and the amplifier's gate
vsum sum probe_y dc 0
.include loop_probe.inc
.end
