// Wrapper of cal_ctrl for ngspice d_cosim.
//
// We pass one input vector and one output vector because vlnggen takes the
// bit order from the Verilated class header, not from the port list. The
// d_cosim instance names the bits MSB first, so the input list reads
// [pd chop_en cmp cal_en rst_n clk] and the output list reads
// [chop sat done cmp_clk short trim5 trim4 trim3 trim2 trim1 trim0].

module cal_cosim (
  input  logic [5:0]  din,
  output logic [10:0] dout
);

  cal_ctrl controller (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .cal_en (din[2]),
    .cmp    (din[3]),
    .chop_en(din[4]),
    .pd     (din[5]),
    .trim   (dout[5:0]),
    .short  (dout[6]),
    .cmp_clk(dout[7]),
    .done   (dout[8]),
    .sat    (dout[9]),
    .chop   (dout[10])
  );

endmodule
