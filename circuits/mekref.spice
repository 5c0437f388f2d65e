.subckt mekref vdd vss en park parklow start narrow band0 band1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk_out clk10 above below

* reference path
xbias vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref bias
xconverter vdd vss vr ph1 ph1b ph2 ph2b start icnv converter
xcomparator vdd vss en park parklow sample iref icnv vc comparator
xwindow vdd vss clk10 narrow vc above below window

* oscillator and dividers
xring vdd vss vc band0 band1 ring_out ring
xdiv2 vdd vss ring_out clk160 clk160b div2
xdiv16 vdd vss clk160b clk10 div16
xbuffer vdd vss clk160 clk_out buffer
xnonoverlap vdd vss clk10 ph1 ph1b ph2 ph2b sample nonoverlap

* wires between blocks, about 0.1 fF/um
cw_vr vr vss 5f $ 50 um to the converter
cw_iref iref vss 8f $ 80 um to the comparator
cw_icnv icnv vss 8f $ 80 um to the comparator
cw_vc vc vss 10f $ 100 um to the ring and the window
cw_ring_out ring_out vss 3f $ ring beside div2
cw_clk160 clk160 vss 5f $ div2 to the buffer
cw_clk160b clk160b vss 3f $ div2 beside div16
cw_clk10 clk10 vss 15f $ to the non-overlap generator, window and logic
cw_ph1 ph1 vss 4f $ non-overlap beside the converter
cw_ph1b ph1b vss 4f
cw_ph2 ph2 vss 4f
cw_ph2b ph2b vss 4f
cw_sample sample vss 6f $ to the comparator

* wires from and to the logic, about 0.1 fF/um
cw_en en vss 10f $ 100 um to the bias and the comparator
cw_park park vss 6f $ 60 um to the comparator
cw_parklow parklow vss 6f
cw_start start vss 6f $ 60 um to the converter
cw_narrow narrow vss 4f $ 40 um to the window
cw_band0 band0 vss 6f $ 60 um to the ring
cw_band1 band1 vss 6f
cw_trim0 trim0 vss 5f $ 50 um to the bias
cw_trim1 trim1 vss 5f
cw_trim2 trim2 vss 5f
cw_trim3 trim3 vss 5f
cw_trim4 trim4 vss 5f
cw_trim5 trim5 vss 5f
cw_trim6 trim6 vss 5f
cw_above above vss 4f $ 40 um from the window
cw_below below vss 4f
.ends
