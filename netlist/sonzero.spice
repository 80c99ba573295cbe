* Sonzero top level, analog blocks with their interface cells and the calibration logic

* Analog core with the kit buffers on every digital line. Benches without the logic use this level
* and tie the code and control lines themselves.
.subckt sonzero_analog vdd vss iref sig ref out trim0 trim1 trim2 trim3 trim4 trim5 short cmp_clk cmp chop pd

xbias iref vbp vdd vss pd_a bias
xswitch sig ref short_a inp vdd vss input_switch
xota inp inn out vbp trim_a trim_b straight crossed vdd vss ota_core
xfeedback out inn ref vss feedback
xdac vbp b0 b1 b2 b3 b4 b5 short_a trim_a trim_b vdd vss pd_a trim_dac
xcomparator out ref cmp_clk_a q vdd vss comparator

* logic to analog
xbuf_b0 b0 trim0 vdd vss sg13g2_buf_1
xbuf_b1 b1 trim1 vdd vss sg13g2_buf_1
xbuf_b2 b2 trim2 vdd vss sg13g2_buf_1
xbuf_b3 b3 trim3 vdd vss sg13g2_buf_1
xbuf_b4 b4 trim4 vdd vss sg13g2_buf_1
xbuf_b5 b5 trim5 vdd vss sg13g2_buf_1
xbuf_short short_a short vdd vss sg13g2_buf_1
xbuf_cmp_clk cmp_clk_a cmp_clk vdd vss sg13g2_buf_1
xbuf_pd pd_a pd vdd vss sg13g2_buf_1
xchop chop straight crossed vdd vss chop_driver

* analog to logic
xbuf_cmp cmp q vdd vss sg13g2_buf_1

* estimated wire loads, about 0.15 fF/um of Metal2 to Metal3
cw_out out vss 40f
cw_inn inn vss 20f
cw_inp inp vss 20f
cw_ref ref vss 30f
cw_vbp vbp vss 30f
cw_trim_a trim_a vss 15f
cw_trim_b trim_b vss 15f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
cw_b4 b4 vss 10f
cw_b5 b5 vss 10f
cw_short short_a vss 15f
cw_cmp_clk cmp_clk_a vss 10f
cw_pd pd_a vss 20f
cw_q q vss 5f
cw_straight straight vss 20f
cw_crossed crossed vss 20f

.ends sonzero_analog

* Whole circuit. cal_ctrl runs in d_cosim from build/cal_cosim.so (make rtl).
.subckt sonzero vdd vss iref sig ref out clk rst_n cal_en done sat chop_en pd

xanalog vdd vss iref sig ref out trim0 trim1 trim2 trim3 trim4 trim5 short cmp_clk cmp chop pd sonzero_analog

* pins to logic
xbuf_clk clk_i clk vdd vss sg13g2_buf_1
xbuf_rst rst_i rst_n vdd vss sg13g2_buf_1
xbuf_cal cal_i cal_en vdd vss sg13g2_buf_1
xbuf_chop_en chop_en_i chop_en vdd vss sg13g2_buf_1
xbuf_pd pd_i pd vdd vss sg13g2_buf_1
aadc [clk_i rst_i cal_i cmp chop_en_i pd_i] [d_clk d_rst_n d_cal_en d_cmp d_chop_en d_pd] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

* calibration logic, input and output vectors MSB first as cal_cosim packs them
acal [d_pd d_chop_en d_cmp d_cal_en d_rst_n d_clk]
+ [d_chop d_sat d_done d_cmp_clk d_short d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cal_cosim.so"

* 1 ns edges at the supply of the corner, into the kit buffers
adac [d_chop d_sat d_done d_cmp_clk d_short d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [chop sat_o done_o cmp_clk short trim5 trim4 trim3 trim2 trim1 trim0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* logic to pins
xbuf_done done done_o vdd vss sg13g2_buf_1
xbuf_sat sat sat_o vdd vss sg13g2_buf_1

.ends sonzero
