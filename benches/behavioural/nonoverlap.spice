.subckt nonoverlap vdd vss clk ph1 ph1b ph2 ph2b sample
abridge [clk] [c] edge
alate c clate late
ainvert c cb inverter
anor1 [cb ph2d] p1 nor
anor2 [clate ph1d] p2 nor
agap1 p1 ph1d gap
agap2 p2 ph2d gap
aand [c p2] s andgate
aout [p1 p2 s] [ph1 ph2 sample] level
aoutb [p1 p2] [ph1b ph2b] levelb
.model edge adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model late d_buffer(rise_delay=6n fall_delay=6n)
.model gap d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model nor d_nor(rise_delay=10p fall_delay=10p)
.model andgate d_and(rise_delay=10p fall_delay=10p)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.model levelb dac_bridge(out_low=1.8 out_high=0 t_rise=100p t_fall=100p)
.ends
