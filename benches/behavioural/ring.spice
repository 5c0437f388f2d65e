.subckt ring vdd vss vc band0 band1 out
* 300 MHz/V, 320 MHz at the park voltage in band 1
bcontrol control vss v = v(vc) + 0.2*(v(band0)/v(vdd) + 2*v(band1)/v(vdd) - 1)
aosc control clock vco
aout [clock] [out] level
.model vco d_osc(cntl_array=[-1 0.9 3] freq_array=[1e6 320e6 890e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.ends
