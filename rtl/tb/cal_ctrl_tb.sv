// Self-checking testbench of cal_ctrl around a behavioural model of the calibration loop
`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam real PERIOD_NS = 10_000.0;
  localparam real STEP_MV = 0.16;
  localparam real SHORTED_GAIN = 125.0;
  localparam real SETTLE_NS = 15_000.0;
  localparam real COMPARATOR_DELAY_NS = 50.0;
  localparam logic [5:0] RESET_CODE = 6'd32;

  // Edges counted from the first clock edge after the accepted cal_en rise
  localparam int SHORT_EDGE = 2;
  localparam int DONE_EDGE = 25;
  localparam int FIRST_STROBE_AFTER_SHORT = 6;
  localparam int STROBE_AFTER_CODE = 2;
  localparam int STROBES = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       short;
  logic       cmp_clk;
  logic       done;
  logic       sat;

  cal_ctrl dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cal_en (cal_en),
    .cmp    (cmp),
    .trim   (trim),
    .short  (short),
    .cmp_clk(cmp_clk),
    .done   (done),
    .sat    (sat)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  int    failures = 0;
  int    searches = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0.1f us: %s", case_name, $realtime / 1000.0, message);
  endtask

  // Analog loop

  // Input offset at the reset code. The DAC is zero between codes 31 and 32, and a higher code
  // raises out, so the zero crossing of the residual lies at 31.5 - offset / step.
  real offset_mv = 0.0;

  function automatic real residual_mv(input real offset, input int code, input logic shorted);
    residual_mv = offset + STEP_MV * (code - 31.5);
    // The search cell moves the threshold by half a step while the inputs are shorted.
    if (shorted)
      residual_mv = residual_mv - STEP_MV / 2.0;
  endfunction

  function automatic real offset_for_crossing(input real crossing);
    offset_for_crossing = STEP_MV * (31.5 - crossing);
  endfunction

  // The loop settles within a step SETTLE_NS after the code or the input switch moves, so the
  // comparator sees what was applied that long ago (transport delay).
  logic [5:0] settled_trim;
  logic       settled_short;

  always @(trim) settled_trim <= #(SETTLE_NS) trim;
  always @(short) settled_short <= #(SETTLE_NS) short;

  // Comparator, high when out is above ref, resolved on the rising edge of cmp_clk
  always @(posedge cmp_clk) begin
    logic decision;
    // Icarus 13 gives 1 for $isunknown of a known concatenation here, so we use the reduction.
    if ((^{settled_trim, settled_short}) === 1'bx)
      decision = 1'bx;
    else
      decision = SHORTED_GAIN * residual_mv(offset_mv, settled_trim, settled_short) > 0.0;
    cmp <= #(COMPARATOR_DELAY_NS) decision;
  end

  // Expected result, the code with the smallest residual in normal operation. A tie at half a
  // step goes to the code whose residual is positive, as the shifted threshold decides it.
  function automatic int best_code();
    real best;
    best_code = 0;
    best = 1.0e9;
    for (int code = 0; code < 64; code++) begin
      real magnitude = residual_mv(offset_mv, code, 1'b0);
      if (magnitude < 0.0)
        magnitude = -magnitude;
      if (magnitude <= best) begin
        best = magnitude;
        best_code = code;
      end
    end
  endfunction

  // Monitor

  int         edge_count = 0;
  int         code_edge = 0;
  bit         searching = 0;
  int         start_edge = 0;
  int         pending_start = -1;
  int         strobes = 0;
  int         expected_code = 32;
  real        search_offset_mv = 0.0;
  logic [5:0] held_trim = RESET_CODE;
  logic       held_done = 1'b0;
  logic       held_sat = 1'b0;

  task automatic begin_search(input int first_edge);
    searching = 1;
    start_edge = first_edge;
    strobes = 0;
  endtask

  task automatic expect_reset_state();
    if (trim !== RESET_CODE || short !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 ||
        sat !== 1'b0)
      fail($sformatf("reset state not held: trim %0d short %b cmp_clk %b done %b sat %b",
                     trim, short, cmp_clk, done, sat));
  endtask

  task automatic expect_idle();
    if (trim !== held_trim || short !== 1'b0 || cmp_clk !== 1'b0 || done !== held_done ||
        sat !== held_sat)
      fail($sformatf("idle outputs moved: trim %0d short %b cmp_clk %b done %b sat %b",
                     trim, short, cmp_clk, done, sat));
  endtask

  // A cal_en whose synchronised edge (second clock edge after the rise) arrives before done
  // rises is ignored, and one arriving later starts a new search after this one.
  always @(posedge cal_en) begin
    int first_edge;
    first_edge = edge_count + 1;
    if (rst_n === 1'b1) begin
      if (!searching)
        begin_search(first_edge);
      else if (first_edge + 1 >= start_edge + DONE_EDGE)
        pending_start = first_edge;
    end
  end

  always @(trim) code_edge = edge_count;

  always @(posedge cmp_clk) begin
    strobes++;
    if (!searching || edge_count < start_edge + SHORT_EDGE)
      fail("cmp_clk pulsed outside a search");
    else begin
      if (edge_count - (start_edge + SHORT_EDGE) < FIRST_STROBE_AFTER_SHORT)
        fail($sformatf("strobe %0d periods after short rose", edge_count - start_edge - SHORT_EDGE));
      if (edge_count - code_edge < STROBE_AFTER_CODE)
        fail($sformatf("strobe %0d periods after the code moved", edge_count - code_edge));
    end
  end

  always @(negedge rst_n) begin
    #1;
    expect_reset_state();
    searching = 0;
    pending_start = -1;
    held_trim = RESET_CODE;
    held_done = 1'b0;
    held_sat = 1'b0;
  end

  event counted;

  always @(posedge clk) begin
    int  step;
    real residual;
    edge_count++;
    -> counted;
    #1;
    step = edge_count - start_edge;
    if (rst_n !== 1'b1)
      expect_reset_state();
    else if (!searching || step < SHORT_EDGE)
      expect_idle();
    else if (step == SHORT_EDGE) begin
      expected_code = best_code();
      search_offset_mv = offset_mv;
      if (short !== 1'b1 || trim !== RESET_CODE || done !== 1'b0 || sat !== 1'b0)
        fail($sformatf("search did not start: trim %0d short %b done %b sat %b",
                       trim, short, done, sat));
    end else if (step < DONE_EDGE) begin
      if (short !== 1'b1 || done !== 1'b0)
        fail($sformatf("search left early: short %b done %b", short, done));
    end else begin
      searches++;
      if (done !== 1'b1 || short !== 1'b0 || cmp_clk !== 1'b0)
        fail($sformatf("no end %0d periods after cal_en: done %b short %b",
                       DONE_EDGE, done, short));
      if (strobes != STROBES)
        fail($sformatf("%0d strobes in the search", strobes));
      if (trim !== expected_code[5:0])
        fail($sformatf("code %0d, expected %0d", trim, expected_code));
      if (sat !== (expected_code == 0 || expected_code == 63))
        fail($sformatf("sat %b with code %0d", sat, trim));
      if ((^trim) !== 1'bx && trim != 0 && trim != 63) begin
        residual = residual_mv(search_offset_mv, trim, 1'b0);
        if (residual > STEP_MV / 2.0 + 1e-9 || residual < -STEP_MV / 2.0 - 1e-9)
          fail($sformatf("residual %0.4f mV beyond half a step", residual));
      end
      held_trim = trim;
      held_done = done;
      held_sat = sat;
      searching = 0;
      if (pending_start >= 0) begin
        begin_search(pending_start);
        pending_start = -1;
      end
    end
  end

  // Stimulus

  int first_edge;

  // cal_en rises half a period after an edge and stays high for the given periods
  task automatic raise_cal_en(input int periods);
    @(counted);
    #(PERIOD_NS / 2);
    first_edge = edge_count + 1;
    cal_en = 1'b1;
    #(periods * PERIOD_NS);
    cal_en = 1'b0;
  endtask

  task automatic wait_until_edge(input int edge_index);
    while (edge_count < edge_index)
      @(counted);
  endtask

  task automatic calibrate(input string name, input real crossing);
    int earlier;
    case_name = name;
    offset_mv = offset_for_crossing(crossing);
    earlier = searches;
    raise_cal_en(2);
    wait_until_edge(first_edge + DONE_EDGE + 3);
    if (searches != earlier + 1)
      fail("search did not complete");
  endtask

  // cal_en rises 0.1 period before or after the edge two periods ahead of done
  task automatic cal_en_near_done(input string name, input real first_crossing,
                                  input real second_crossing, input bit after_boundary);
    int search_edge;
    int earlier;
    int expected;
    case_name = name;
    offset_mv = offset_for_crossing(first_crossing);
    earlier = searches;
    raise_cal_en(2);
    search_edge = first_edge;
    wait_until_edge(search_edge + DONE_EDGE - 3);
    #((after_boundary ? 1.1 : 0.9) * PERIOD_NS);
    cal_en = 1'b1;
    @(posedge done);
    offset_mv = offset_for_crossing(second_crossing);
    #(2 * PERIOD_NS);
    cal_en = 1'b0;
    wait_until_edge(search_edge + 2 * DONE_EDGE + 5);
    if (searches != earlier + (after_boundary ? 2 : 1))
      fail($sformatf("%0d searches, expected %0d", searches - earlier, after_boundary ? 2 : 1));
    expected = int'($floor((after_boundary ? second_crossing : first_crossing) + 0.5));
    if (trim !== expected[5:0])
      fail($sformatf("held code %0d after the second cal_en, expected %0d", trim, expected));
  endtask

  real boundaries[] = '{0.5, 1.5, 3.5, 7.5, 15.5, 31.5, 47.5, 55.5, 62.5};

  initial begin
    // reset across two rising edges
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // zero crossing just above and just below code boundaries
    foreach (boundaries[i]) begin
      calibrate($sformatf("crossing %0.2f", boundaries[i] + 0.02), boundaries[i] + 0.02);
      calibrate($sformatf("crossing %0.2f", boundaries[i] - 0.02), boundaries[i] - 0.02);
    end

    // both ends of the range and beyond, no wrap
    calibrate("offset beyond the low end", -30.0);
    calibrate("offset just beyond the low end", -0.4);
    calibrate("offset just beyond the high end", 63.4);
    calibrate("offset beyond the high end", 95.0);

    // every code, away from the boundaries
    for (real crossing = -1.125; crossing < 64.5; crossing += 0.25)
      calibrate($sformatf("sweep %0.3f", crossing), crossing);

    // cal_en on each side of the boundary two periods before done
    cal_en_near_done("cal_en before the boundary", 20.2, 50.1, 1'b0);
    cal_en_near_done("cal_en after the boundary", 12.2, 50.1, 1'b1);
    calibrate("search after an ignored cal_en", 40.1);

    // a new search after done, cal_en held high
    calibrate("first search", 10.2);
    case_name = "cal_en after done";
    offset_mv = offset_for_crossing(45.9);
    repeat (10) @(posedge clk);
    raise_cal_en(40);
    wait_until_edge(first_edge + DONE_EDGE + 30);
    if (trim !== 6'd46)
      fail($sformatf("code %0d after the second search", trim));

    // reset in the middle of a search
    case_name = "reset during a search";
    offset_mv = offset_for_crossing(5.2);
    raise_cal_en(2);
    wait_until_edge(first_edge + 13);
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    if (trim !== RESET_CODE || done !== 1'b0 || short !== 1'b0)
      fail("search resumed after reset");
    calibrate("search after reset", 5.2);

    // reset while a cal_en edge is in the synchroniser
    case_name = "reset during synchronisation";
    offset_mv = offset_for_crossing(57.2);
    fork
      raise_cal_en(1);
      begin
        @(posedge cal_en);
        #(0.8 * PERIOD_NS);
        rst_n = 1'b0;
      end
    join
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    if (trim !== RESET_CODE || done !== 1'b0)
      fail("a cal_en from before the reset started a search");
    calibrate("search after that reset", 57.2);

    $display("searches checked: %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(1_000_000_000.0);
    $display("Error: logic bench did not finish");
    $fatal(1);
  end

endmodule
