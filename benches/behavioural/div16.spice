.subckt div16 vdd vss in out
abridge [in] [clock] edge
a1 high clock low low q1 q1b flop
a2 high q1b low low q2 q2b flop
a3 high q2b low low q3 q3b flop
a4 high q3b low low q4 q4b flop
aout [q4] [out] level
apull high pullup
apdown low pulldown
.model edge adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model flop d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.model pullup d_pullup
.model pulldown d_pulldown
.ends
