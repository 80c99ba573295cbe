// Reset test of cal_ctrl: no output may be unknown once the reset has acted
`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

  localparam real PERIOD_NS = 10_000.0;
  localparam real COMPARATOR_DELAY_NS = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp = 1'bx;
  logic       chop_en = 1'bx;
  logic       pd = 1'b0;
  logic [5:0] trim;
  logic       short;
  logic       cmp_clk;
  logic       done;
  logic       sat;
  logic       chop;

  cal_ctrl dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cal_en (cal_en),
    .cmp    (cmp),
    .chop_en(chop_en),
    .pd     (pd),
    .trim   (trim),
    .short  (short),
    .cmp_clk(cmp_clk),
    .done   (done),
    .sat    (sat),
    .chop   (chop)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // The comparator's latch is unknown until its first strobe, then alternates decisions.
  logic decision = 1'b1;

  always @(posedge cmp_clk) begin
    cmp <= #(COMPARATOR_DELAY_NS) decision;
    decision = ~decision;
  end

  // Sampling

  int unknowns = 0;
  int samples = 0;
  bit checking = 1'b0;

  task automatic sample(input string where);
    logic [10:0] outputs;
    outputs = {chop, sat, done, cmp_clk, short, trim};
    samples++;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %s at %0.1f us: output bit %0d of {chop sat done cmp_clk short trim} is %b",
                 where, $realtime / 1000.0, i, outputs[i]);
      end
  endtask

  always @(clk) if (checking) begin
    #1;
    sample("after a clock edge");
  end

  always @(trim or short or cmp_clk or done or sat or chop)
    if (checking) sample("on an output change");

  task automatic wait_periods(input int periods);
    repeat (periods) @(posedge clk);
  endtask

  task automatic pulse_cal_en();
    cal_en = 1'b1;
    wait_periods(2);
    cal_en = 1'b0;
  endtask

  // rst_n falls 0.3 period after an edge and rises half a period after the second edge
  task automatic pulse_reset();
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    #1;
    sample("just after rst_n fell");
    wait_periods(2);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;
  endtask

  initial begin
    // reset low from time zero acts at the first rising edge
    @(posedge clk);
    #1;
    checking = 1'b1;
    sample("first edge in reset");
    @(posedge clk);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;

    // idle with the comparator and chop_en still unknown
    wait_periods(5);

    // a whole search
    #(PERIOD_NS / 2);
    chop_en = 1'b0;
    pulse_cal_en();
    wait_periods(30);

    // reset in the middle of a second search, asynchronous
    pulse_cal_en();
    wait_periods(12);
    pulse_reset();
    wait_periods(5);

    // both searches, chopping, and chopping stopped by chop_en
    chop_en = 1'b1;
    pulse_cal_en();
    wait_periods(60);
    chop_en = 1'b0;
    wait_periods(5);
    chop_en = 1'b1;
    wait_periods(5);

    // reset while chopping
    pulse_reset();
    wait_periods(5);

    // reset during the crossed search
    #(PERIOD_NS / 2);
    pulse_cal_en();
    wait_periods(35);
    pulse_reset();
    wait_periods(5);

    // power-down in the crossed search, in a reset and while chopping, pd a quarter period after
    // an edge
    #(PERIOD_NS / 2);
    pulse_cal_en();
    wait_periods(35);
    #(PERIOD_NS / 4);
    pd = 1'b1;
    wait_periods(10);
    pulse_reset();
    wait_periods(10);
    #(PERIOD_NS / 4);
    pd = 1'b0;
    wait_periods(5);
    #(PERIOD_NS / 2);
    pulse_cal_en();
    wait_periods(60);
    #(PERIOD_NS / 4);
    pd = 1'b1;
    wait_periods(10);
    #(PERIOD_NS / 4);
    pd = 1'b0;
    wait_periods(10);

    $display("samples checked: %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(100_000_000.0);
    $display("Error: reset test did not finish");
    $fatal(1);
  end

endmodule
