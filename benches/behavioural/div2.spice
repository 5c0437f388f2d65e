.subckt div2 vdd vss in out outb
abridge [in] [clock] edge
atoggle high clock low low state stateb flop
aout [state stateb] [out outb] level
apull high pullup
apdown low pulldown
.model edge adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model flop d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model pullup d_pullup
.model pulldown d_pulldown
.ends
