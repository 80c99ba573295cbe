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
  localparam int CHOP_EDGE = 25;
  localparam int CHOPPED_DONE_EDGE = 48;
  localparam int FIRST_STROBE_AFTER_SHORT = 6;
  localparam int FIRST_STROBE_AFTER_CHOP = 6;
  localparam int STROBE_AFTER_CODE = 2;
  localparam int STROBES = 6;

  // chop_en and pd sampled at one edge reach the sequencer two edges later
  localparam int CHOP_EN_EDGES = 2;
  localparam int PD_EDGES = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp = 1'b0;
  logic       chop_en = 1'b0;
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

  int    failures = 0;
  int    searches = 0;
  int    chopped_searches = 0;
  int    dropped_searches = 0;
  int    abandoned_searches = 0;
  int    ignored_starts = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0.1f us: %s", case_name, $realtime / 1000.0, message);
  endtask

  // Analog loop

  // Input offset at the reset code. The DAC is zero between codes 31 and 32, and a higher code
  // raises out, so the zero crossing of the residual lies at 31.5 - offset / step. The DAC and
  // its search cell sit between the choppers, so in the crossed phase a higher code lowers out.
  // That phase has its own offset, and its crossing lies at 31.5 + offset / step.
  real offset_mv = 0.0;
  real crossed_offset_mv = 0.0;

  function automatic real residual_mv(input real offset, input int code, input logic shorted,
                                      input logic crossed);
    real trim_mv;
    trim_mv = STEP_MV * (code - 31.5);
    // The search cell moves the threshold by half a step while the inputs are shorted.
    if (shorted)
      trim_mv = trim_mv - STEP_MV / 2.0;
    residual_mv = crossed ? offset - trim_mv : offset + trim_mv;
  endfunction

  function automatic real offset_for_crossing(input real crossing, input logic crossed);
    offset_for_crossing = crossed ? STEP_MV * (crossing - 31.5) : STEP_MV * (31.5 - crossing);
  endfunction

  function automatic bit pinned(input int code);
    pinned = code == 0 || code == 63;
  endfunction

  // The loop settles within a step SETTLE_NS after the code, the input switch or the choppers
  // move, so the comparator sees what was applied that long ago (transport delay).
  logic [5:0] settled_trim;
  logic       settled_short;
  logic       settled_chop;

  always @(trim) settled_trim <= #(SETTLE_NS) trim;
  always @(short) settled_short <= #(SETTLE_NS) short;
  always @(chop) settled_chop <= #(SETTLE_NS) chop;

  // Comparator, high when out is above ref, resolved on the rising edge of cmp_clk
  always @(posedge cmp_clk) begin
    logic decision;
    real  offset;
    // Icarus 13 gives 1 for $isunknown of a known concatenation here, so we use the reduction.
    if ((^{settled_trim, settled_short, settled_chop}) === 1'bx)
      decision = 1'bx;
    else begin
      offset = settled_chop ? crossed_offset_mv : offset_mv;
      decision = SHORTED_GAIN * residual_mv(offset, settled_trim, settled_short, settled_chop) > 0.0;
    end
    cmp <= #(COMPARATOR_DELAY_NS) decision;
  end

  // Expected result, the code with the smallest residual in normal operation. A tie at half a
  // step goes to the code whose residual is positive, as the shifted threshold decides it.
  function automatic int best_code(input real offset, input logic crossed);
    real best;
    best_code = 0;
    best = 1.0e9;
    for (int code = 0; code < 64; code++) begin
      real residual = residual_mv(offset, code, 1'b0, crossed);
      real magnitude = residual < 0.0 ? -residual : residual;
      if (magnitude < best || (magnitude == best && residual > 0.0)) begin
        best = magnitude;
        best_code = code;
      end
    end
  endfunction

  // Monitor

  int         edge_count = 0;
  int         code_edge = 0;
  bit         searching = 0;
  bit         chopped_search = 0;
  bit         crossed_search = 0;
  int         start_edge = 0;
  int         chop_edge = 0;
  int         pending_start = -1;
  int         strobes = 0;
  int         chop_rises = 0;
  int         expected_code = 32;
  int         expected_crossed_code = 32;
  real        search_offset_mv = 0.0;
  real        search_crossed_offset_mv = 0.0;
  logic [5:0] held_trim = RESET_CODE;
  logic [5:0] held_crossed_trim = RESET_CODE;
  logic       held_done = 1'b0;
  logic       held_sat = 1'b0;
  bit         have_crossed = 0;
  logic       expected_chop = 1'b0;
  logic [CHOP_EN_EDGES-1:0] chop_en_history = '0;
  logic       chop_mode = 1'b0;

  // pd as the sequencer sees it, and the clock gate. The gate passes the edge that first sees pd
  // high and stops the clock until the edge that first sees it low.
  logic [PD_EDGES-1:0] pd_history = '0;
  logic       power_down = 1'b0;
  logic [3:0] recent_power_down = '0;
  bit         asleep = 0;
  bit         gate_open = 1;
  int         gated_edges = 0;
  int         expected_gated_edges = 0;

  always @(posedge dut.gated_clk) gated_edges++;

  task automatic begin_search(input int first_edge);
    searching = 1;
    chopped_search = 0;
    crossed_search = 0;
    start_edge = first_edge;
    strobes = 0;
  endtask

  task automatic expect_reset_state();
    if (trim !== RESET_CODE || short !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 ||
        sat !== 1'b0 || chop !== 1'b0)
      fail($sformatf("reset state not held: trim %0d short %b cmp_clk %b done %b sat %b chop %b",
                     trim, short, cmp_clk, done, sat, chop));
  endtask

  // Between searches chop toggles at every edge while a crossed code exists and chop_en is high,
  // and trim follows it.
  task automatic expect_idle();
    logic [5:0] expected_trim;
    if (have_crossed && chop_mode)
      expected_chop = ~expected_chop;
    else
      expected_chop = 1'b0;
    expected_trim = expected_chop ? held_crossed_trim : held_trim;
    if (trim !== expected_trim || short !== 1'b0 || cmp_clk !== 1'b0 || done !== held_done ||
        sat !== held_sat || chop !== expected_chop)
      fail($sformatf("idle outputs moved: trim %0d short %b cmp_clk %b done %b sat %b chop %b",
                     trim, short, cmp_clk, done, sat, chop));
  endtask

  // In power-down short, cmp_clk and chop are low, the straight code is on the DAC and done and
  // sat keep their values.
  task automatic expect_parked();
    expected_chop = 1'b0;
    if (trim !== held_trim || short !== 1'b0 || cmp_clk !== 1'b0 || done !== held_done ||
        sat !== held_sat || chop !== 1'b0)
      fail($sformatf("not parked in power-down: trim %0d short %b cmp_clk %b done %b sat %b chop %b",
                     trim, short, cmp_clk, done, sat, chop));
  endtask

  // A search under way when pd is seen is abandoned with done low and no crossed code. The
  // straight code of a finished straight search stays, that of the last one otherwise.
  task automatic abandon_search();
    if (crossed_search)
      held_trim = expected_code[5:0];
    held_done = 1'b0;
    held_sat = 1'b0;
    have_crossed = 0;
    searching = 0;
    crossed_search = 0;
    pending_start = -1;
    abandoned_searches++;
  endtask

  task automatic check_residual(input real offset, input logic crossed);
    real residual;
    if ((^trim) !== 1'bx && trim != 0 && trim != 63) begin
      residual = residual_mv(offset, trim, 1'b0, crossed);
      if (residual > STEP_MV / 2.0 + 1e-9 || residual < -STEP_MV / 2.0 - 1e-9)
        fail($sformatf("residual %0.4f mV beyond half a step", residual));
    end
  endtask

  // A cal_en whose synchronised edge (second clock edge after the rise) arrives before done
  // rises is ignored, and one arriving later starts a new search after this one.
  task automatic end_search();
    held_trim = trim;
    held_done = done;
    held_sat = sat;
    expected_chop = chop;
    searching = 0;
    crossed_search = 0;
    if (pending_start >= 0 && pending_start + SHORT_EDGE > edge_count)
      begin_search(pending_start);
    pending_start = -1;
  endtask

  always @(posedge cal_en) begin
    int first_edge;
    first_edge = edge_count + 1;
    if (rst_n === 1'b1) begin
      if (!searching)
        begin_search(first_edge);
      else
        pending_start = first_edge;
    end
  end

  always @(trim) code_edge = edge_count;

  always @(posedge chop) chop_rises++;

  int short_rises = 0;

  always @(posedge short) short_rises++;

  always @(posedge cmp_clk) begin
    strobes++;
    if (!searching || edge_count < start_edge + SHORT_EDGE)
      fail("cmp_clk pulsed outside a search");
    else begin
      if (crossed_search) begin
        if (edge_count - chop_edge < FIRST_STROBE_AFTER_CHOP)
          fail($sformatf("strobe %0d periods after chop rose", edge_count - chop_edge));
      end else if (edge_count - (start_edge + SHORT_EDGE) < FIRST_STROBE_AFTER_SHORT)
        fail($sformatf("strobe %0d periods after short rose", edge_count - start_edge - SHORT_EDGE));
      if (edge_count - code_edge < STROBE_AFTER_CODE)
        fail($sformatf("strobe %0d periods after the code moved", edge_count - code_edge));
    end
  end

  always @(negedge rst_n) begin
    #1;
    expect_reset_state();
    searching = 0;
    crossed_search = 0;
    pending_start = -1;
    held_trim = RESET_CODE;
    held_crossed_trim = RESET_CODE;
    held_done = 1'b0;
    held_sat = 1'b0;
    have_crossed = 0;
    expected_chop = 1'b0;
    chop_en_history = '0;
    pd_history = '0;
    power_down = 1'b0;
    recent_power_down = '0;
    asleep = 0;
  end

  // Straight search, and the edge where it ends or hands over to the crossed search
  // done high with the straight code on the DAC, short, strobe and chop low
  task automatic expect_end(input string what, input int periods, input logic sat_expected);
    if (done !== 1'b1 || short !== 1'b0 || cmp_clk !== 1'b0 || chop !== 1'b0)
      fail($sformatf("no end of %s %0d periods after cal_en: done %b short %b chop %b",
                     what, periods, done, short, chop));
    if (trim !== expected_code[5:0])
      fail($sformatf("straight code %0d at the end of %s, expected %0d", trim, what, expected_code));
    if (sat !== sat_expected)
      fail($sformatf("sat %b at the end of %s with codes %0d and %0d", sat, what, expected_code,
                     expected_crossed_code));
  endtask

  task automatic check_straight(input int step);
    if (step > SHORT_EDGE && !chop_mode)
      chopped_search = 0;
    if (step == SHORT_EDGE) begin
      chopped_search = chop_mode;
      have_crossed = 0;
      expected_code = best_code(offset_mv, 1'b0);
      search_offset_mv = offset_mv;
      if (short !== 1'b1 || trim !== RESET_CODE || done !== 1'b0 || sat !== 1'b0 || chop !== 1'b0)
        fail($sformatf("search did not start: trim %0d short %b done %b sat %b chop %b",
                       trim, short, done, sat, chop));
    end else if (step < DONE_EDGE) begin
      if (short !== 1'b1 || done !== 1'b0 || chop !== 1'b0)
        fail($sformatf("search left early: short %b done %b chop %b", short, done, chop));
      if (step == DONE_EDGE - 1 && trim !== expected_code[5:0])
        fail($sformatf("straight code %0d, expected %0d", trim, expected_code));
    end else if (chopped_search) begin
      if (strobes != STROBES)
        fail($sformatf("%0d strobes in the straight search", strobes));
      if (chop !== 1'b1 || trim !== RESET_CODE || short !== 1'b1 || done !== 1'b0 ||
          cmp_clk !== 1'b0)
        fail($sformatf("crossed search did not start: trim %0d chop %b short %b done %b",
                       trim, chop, short, done));
      crossed_search = 1;
      chop_edge = edge_count;
      strobes = 0;
      expected_crossed_code = best_code(crossed_offset_mv, 1'b1);
      search_crossed_offset_mv = crossed_offset_mv;
    end else begin
      searches++;
      if (strobes != STROBES)
        fail($sformatf("%0d strobes in the search", strobes));
      expect_end("the search", DONE_EDGE, pinned(expected_code));
      check_residual(search_offset_mv, 1'b0);
      end_search();
    end
  endtask

  // Crossed search, dropped at the first edge that sees chop_en low
  task automatic check_crossed(input int crossed_step);
    if (!chop_mode) begin
      searches++;
      dropped_searches++;
      expect_end("the dropped crossed search", edge_count - start_edge, pinned(expected_code));
      end_search();
    end else if (crossed_step < CHOPPED_DONE_EDGE - CHOP_EDGE) begin
      if (short !== 1'b1 || done !== 1'b0 || chop !== 1'b1)
        fail($sformatf("crossed search left early: short %b done %b chop %b", short, done, chop));
      if (crossed_step == CHOPPED_DONE_EDGE - CHOP_EDGE - 1) begin
        if (trim !== expected_crossed_code[5:0])
          fail($sformatf("crossed code %0d, expected %0d", trim, expected_crossed_code));
        check_residual(search_crossed_offset_mv, 1'b1);
        held_crossed_trim = trim;
      end
    end else begin
      searches++;
      chopped_searches++;
      if (strobes != STROBES)
        fail($sformatf("%0d strobes in the crossed search", strobes));
      expect_end("both searches", CHOPPED_DONE_EDGE,
                 pinned(expected_code) || pinned(expected_crossed_code));
      have_crossed = 1;
      end_search();
    end
  endtask

  event counted;

  always @(posedge clk) begin
    int step;
    edge_count++;
    // pd and chop_en as the synchronisers hand them to the sequencer at this edge. chop_en is
    // sampled on the gated clock.
    if (rst_n !== 1'b1) begin
      chop_en_history = '0;
      chop_mode = 1'b0;
      pd_history = '0;
      power_down = 1'b0;
      recent_power_down = '0;
      asleep = 0;
      gate_open = 1;
    end else begin
      power_down = pd_history[PD_EDGES-1];
      pd_history = {pd_history[PD_EDGES-2:0], pd};
      gate_open = !(power_down && asleep);
      if (gate_open) begin
        asleep = power_down;
        chop_mode = chop_en_history[CHOP_EN_EDGES-1];
        chop_en_history = {chop_en_history[CHOP_EN_EDGES-2:0], chop_en};
      end
    end
    recent_power_down = {recent_power_down[2:0], power_down};
    if (gate_open)
      expected_gated_edges++;
    -> counted;
    #1;

    if (gated_edges != expected_gated_edges) begin
      fail(gate_open ? "no edge on the gated clock" : "gated clock edge in power-down");
      expected_gated_edges = gated_edges;
    end

    // A cal_en edge counts only if the sequencer saw pd low at the edge before its first sample
    // and at every edge up to the start, because power-down fills the synchroniser with ones.
    step = edge_count - start_edge;
    if (searching && step <= SHORT_EDGE &&
        (power_down || (step == SHORT_EDGE && recent_power_down != '0))) begin
      searching = 0;
      ignored_starts++;
    end

    if (rst_n !== 1'b1)
      expect_reset_state();
    else if (power_down) begin
      if (searching)
        abandon_search();
      expect_parked();
    end else if (!searching || step < SHORT_EDGE)
      expect_idle();
    else if (!crossed_search)
      check_straight(step);
    else
      check_crossed(edge_count - chop_edge);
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

  // chop_en moves a quarter period after an edge, so the sequencer first sees it at the given
  // edge. The quarter keeps it apart from cal_en.
  task automatic move_chop_en(input logic value, input int acting_edge);
    wait_until_edge(acting_edge - CHOP_EN_EDGES - 1);
    #(PERIOD_NS / 4);
    chop_en = value;
  endtask

  task automatic set_chop_en(input logic value);
    @(counted);
    #(PERIOD_NS / 4);
    chop_en = value;
  endtask

  task automatic set_offsets(input real crossing, input real crossed_crossing);
    offset_mv = offset_for_crossing(crossing, 1'b0);
    crossed_offset_mv = offset_for_crossing(crossed_crossing, 1'b1);
  endtask

  task automatic calibrate(input string name, input real crossing);
    int earlier;
    int rises;
    case_name = name;
    offset_mv = offset_for_crossing(crossing, 1'b0);
    earlier = searches;
    rises = chop_rises;
    raise_cal_en(2);
    wait_until_edge(first_edge + DONE_EDGE + 3);
    if (searches != earlier + 1)
      fail("search did not complete");
    if (chop_en === 1'b0 && chop_rises != rises)
      fail("chop rose with chop_en low");
  endtask

  // Both searches with chop_en high, then a few periods of chopping
  task automatic calibrate_chopped(input string name, input real crossing,
                                   input real crossed_crossing);
    int earlier;
    case_name = name;
    set_offsets(crossing, crossed_crossing);
    earlier = chopped_searches;
    if (chop_en !== 1'b1)
      set_chop_en(1'b1);
    raise_cal_en(2);
    wait_until_edge(first_edge + CHOPPED_DONE_EDGE + 6);
    if (chopped_searches != earlier + 1)
      fail("chopped search did not complete");
  endtask

  // trim at the next two edges, sorted by chop. crossed stays unknown when chop does not rise.
  task automatic codes_on_dac(output logic [5:0] straight, output logic [5:0] crossed);
    straight = 6'bx;
    crossed = 6'bx;
    repeat (2) begin
      @(counted);
      #2;
      if (chop === 1'b1)
        crossed = trim;
      else
        straight = trim;
    end
  endtask

  // Code against the nearest code of its crossing
  task automatic expect_code(input string what, input logic [5:0] code, input real crossing);
    int expected;
    expected = int'($floor(crossing + 0.5));
    if (code !== expected[5:0])
      fail($sformatf("%s code %0d, expected %0d", what, code, expected));
  endtask

  // cal_en rises 0.1 period before or after the edge two periods ahead of done. With chop_en high
  // both searches run and the crossed crossings apply.
  task automatic cal_en_near_done(input string name, input real first_crossing,
                                  input real second_crossing, input bit after_boundary,
                                  input real first_crossed = 30.0,
                                  input real second_crossed = 30.0);
    int         search_edge;
    int         earlier;
    int         done_edge;
    bit         chopped;
    logic [5:0] straight;
    logic [5:0] crossed;
    case_name = name;
    chopped = chop_en === 1'b1;
    done_edge = chopped ? CHOPPED_DONE_EDGE : DONE_EDGE;
    set_offsets(first_crossing, first_crossed);
    earlier = searches;
    raise_cal_en(2);
    search_edge = first_edge;
    wait_until_edge(search_edge + done_edge - 3);
    #((after_boundary ? 1.1 : 0.9) * PERIOD_NS);
    cal_en = 1'b1;
    @(posedge done);
    set_offsets(second_crossing, second_crossed);
    #(2 * PERIOD_NS);
    cal_en = 1'b0;
    wait_until_edge(search_edge + 2 * done_edge + 5);
    if (searches != earlier + (after_boundary ? 2 : 1))
      fail($sformatf("%0d searches, expected %0d", searches - earlier, after_boundary ? 2 : 1));
    codes_on_dac(straight, crossed);
    expect_code("held", straight, after_boundary ? second_crossing : first_crossing);
    if (chopped)
      expect_code("held crossed", crossed, after_boundary ? second_crossed : first_crossed);
  endtask

  // chop stays low for the given periods although chop_en is high
  // chop_en moving during a straight search, acting at the given edge: a straight-only calibration
  task automatic chop_en_in_straight_search(input string name, input real crossing,
                                            input real crossed_crossing, input logic value,
                                            input int acting_edge, input int end_edge);
    int earlier_searches;
    int earlier_rises;
    case_name = name;
    set_offsets(crossing, crossed_crossing);
    earlier_searches = chopped_searches;
    raise_cal_en(2);
    wait_until_edge(first_edge + SHORT_EDGE);
    earlier_rises = chop_rises;
    move_chop_en(value, first_edge + acting_edge);
    wait_until_edge(first_edge + end_edge + 3);
    if (chopped_searches != earlier_searches || chop_rises != earlier_rises || done !== 1'b1)
      fail("no straight-only calibration");
  endtask

  // A chopped calibration whose crossed search sees chop_en fall at the given edge, optionally
  // followed by a rising chop_en that must not start chopping
  task automatic drop_crossed_search(input string name, input int acting_edge, input logic sat_expected,
                                     input bit rise_again);
    int earlier_drops;
    case_name = name;
    earlier_drops = dropped_searches;
    raise_cal_en(2);
    move_chop_en(1'b0, first_edge + acting_edge);
    wait_until_edge(first_edge + CHOPPED_DONE_EDGE + 3);
    if (dropped_searches != earlier_drops + 1 || sat !== sat_expected)
      fail($sformatf("crossed search not dropped: sat %b", sat));
    if (rise_again) begin
      case_name = "chop_en rising after a dropped crossed search";
      set_chop_en(1'b1);
      expect_no_chopping(10);
    end
  endtask

  // rst_n low across two rising edges, from 0.3 period after the last one
  task automatic pulse_reset();
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 2);
    rst_n = 1'b1;
  endtask

  // chop_en rising a given number of periods after the edge after cal_en rises
  task automatic chop_en_beside_cal_en(input string name, input real delay_periods, input int crossed);
    int earlier_searches;
    case_name = name;
    set_chop_en(1'b0);
    repeat (3) @(counted);
    earlier_searches = chopped_searches;
    fork
      raise_cal_en(2);
      begin
        @(counted);
        #(delay_periods * PERIOD_NS);
        chop_en = 1'b1;
      end
    join
    wait_until_edge(first_edge + CHOPPED_DONE_EDGE + 3);
    if (chopped_searches != earlier_searches + crossed)
      fail($sformatf("%0d crossed searches, expected %0d", chopped_searches - earlier_searches, crossed));
  endtask

  // A chopped calibration, chop_en falling at the given edge after done, then rising again
  task automatic stop_and_resume(input string phase, input real crossing, input real crossed_crossing,
                                 input int stop_edge, input logic [5:0] straight_expected,
                                 input bit check_codes);
    int         stop_done_at;
    int         earlier_rises;
    logic [5:0] straight;
    logic [5:0] crossed;
    calibrate_chopped({"chopped search before a stop, ", phase}, crossing, crossed_crossing);
    case_name = {"chop_en falling while chopping, ", phase};
    stop_done_at = first_edge + CHOPPED_DONE_EDGE;
    move_chop_en(1'b0, stop_done_at + stop_edge);
    wait_until_edge(stop_done_at + 20);
    if (done !== 1'b1 || chop !== 1'b0 || trim !== straight_expected)
      fail($sformatf("chopping did not stop: done %b chop %b trim %0d", done, chop, trim));
    case_name = {"chop_en rising again after a stop, ", phase};
    earlier_rises = chop_rises;
    set_chop_en(1'b1);
    repeat (10) @(counted);
    if (chop_rises < earlier_rises + 3)
      fail("chopping did not resume");
    if (check_codes) begin
      codes_on_dac(straight, crossed);
      expect_code("straight", straight, crossing);
      expect_code("crossed", crossed, crossed_crossing);
    end
  endtask

  task automatic expect_no_chopping(input int periods);
    int rises;
    rises = chop_rises;
    repeat (periods) @(counted);
    if (chop_rises != rises)
      fail("chopping without a crossed code");
  endtask

  // Power-down

  int pd_edge;
  int wake_edge;

  // pd moves three quarters of a period after an edge, so the sequencer first sees it at the given
  // edge. The three quarters keep it apart from cal_en and chop_en.
  task automatic move_pd(input logic value, input int acting_edge);
    if (edge_count > acting_edge - PD_EDGES - 1)
      fail($sformatf("pd cannot act at edge %0d any more", acting_edge));
    wait_until_edge(acting_edge - PD_EDGES - 1);
    #(0.75 * PERIOD_NS);
    pd = value;
  endtask

  // pd seen high from the given edge until the wake edge. The gated flops must see the edge that
  // parks them and none after it until the wake edge.
  task automatic pulse_pd(input int acting_edge, input int periods);
    int edges;
    pd_edge = acting_edge;
    wake_edge = acting_edge + periods;
    move_pd(1'b1, pd_edge);
    fork
      move_pd(1'b0, wake_edge);
      begin
        wait_until_edge(pd_edge);
        #2;
        edges = gated_edges;
        wait_until_edge(wake_edge - 1);
        #2;
        if (gated_edges != edges)
          fail($sformatf("%0d gated clock edges in power-down", gated_edges - edges));
      end
    join
  endtask

  // No search started or finished, done and the code as given, chopping as given
  task automatic expect_after_wake(input int earlier_searches, input int earlier_shorts,
                                   input logic done_expected, input logic [5:0] code,
                                   input bit chopping);
    int earlier_rises;
    wait_until_edge(wake_edge + 1);
    earlier_rises = chop_rises;
    repeat (12) @(counted);
    #2;
    if (searches != earlier_searches || short_rises != earlier_shorts)
      fail("a search ran");
    if (done !== done_expected)
      fail($sformatf("done %b after power-down", done));
    if (chopping) begin
      if (chop_rises < earlier_rises + 5)
        fail("chopping did not resume");
    end else begin
      if (chop_rises != earlier_rises)
        fail("chopping without a complete calibration");
      if (trim !== code)
        fail($sformatf("code %0d after power-down, expected %0d", trim, code));
    end
  endtask

  // A calibration cut by pd, seen at the given edge counted from the first edge after cal_en rises
  task automatic pd_in_search(input string name, input real crossing, input real crossed_crossing,
                              input int acting_edge, input logic [5:0] held_code);
    int earlier_searches;
    int earlier_abandoned;
    case_name = name;
    set_offsets(crossing, crossed_crossing);
    earlier_searches = searches;
    earlier_abandoned = abandoned_searches;
    raise_cal_en(2);
    pulse_pd(first_edge + acting_edge, 8);
    if (abandoned_searches != earlier_abandoned + 1)
      fail("search not abandoned");
    expect_after_wake(earlier_searches, short_rises, 1'b0, held_code, 0);
  endtask

  // Chopping across power-down, with the given phase on the DAC at the edge that sees pd. The
  // first edge that sees pd low again raises chop with the crossed code.
  task automatic pd_while_chopping(input string phase, input real crossing,
                                   input real crossed_crossing, input logic chop_before);
    logic [5:0] straight;
    logic [5:0] crossed;
    calibrate_chopped({"chopped search before pd while chopping, ", phase}, crossing,
                      crossed_crossing);
    case_name = {"pd while chopping, ", phase};
    @(posedge chop);
    pulse_pd(edge_count + (chop_before ? 5 : 6), 10);
    if (chop !== 1'b0 || done !== 1'b1)
      fail($sformatf("not parked: chop %b done %b", chop, done));
    expect_code("parked", trim, crossing);
    wait_until_edge(wake_edge);
    #2;
    if (chop !== 1'b1)
      fail("chopping did not resume at the first edge that sees pd low");
    expect_code("crossed at the wake edge", trim, crossed_crossing);
    codes_on_dac(straight, crossed);
    expect_code("straight", straight, crossing);
    expect_code("crossed", crossed, crossed_crossing);
  endtask

  // A cal_en rising half a period after the given edge, beside pd seen from the acting edge for the
  // given periods; the searches that must start and those that must end
  task automatic cal_en_beside_pd(input string name, input int cal_en_edge, input int width,
                                  input int acting_edge, input int periods, input int started,
                                  input int completed);
    int earlier_shorts;
    int earlier_searches;
    case_name = name;
    earlier_shorts = short_rises;
    earlier_searches = searches;
    fork
      pulse_pd(acting_edge, periods);
      begin
        wait_until_edge(cal_en_edge - 1);
        raise_cal_en(width);
      end
    join
    wait_until_edge((completed > 0 ? first_edge + DONE_EDGE : wake_edge) + 5);
    if (short_rises != earlier_shorts + started || searches != earlier_searches + completed)
      fail($sformatf("%0d searches started and %0d ended, expected %0d and %0d",
                     short_rises - earlier_shorts, searches - earlier_searches, started, completed));
  endtask

  real boundaries[] = '{0.5, 1.5, 3.5, 7.5, 15.5, 31.5, 47.5, 55.5, 62.5};

  int         rises;
  int         earlier;
  logic [5:0] straight_code;
  logic [5:0] crossed_code;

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
    offset_mv = offset_for_crossing(45.9, 1'b0);
    repeat (10) @(posedge clk);
    raise_cal_en(40);
    wait_until_edge(first_edge + DONE_EDGE + 30);
    if (trim !== 6'd46)
      fail($sformatf("code %0d after the second search", trim));

    // reset in the middle of a search
    case_name = "reset during a search";
    offset_mv = offset_for_crossing(5.2, 1'b0);
    raise_cal_en(2);
    wait_until_edge(first_edge + 13);
    pulse_reset();
    repeat (10) @(posedge clk);
    if (trim !== RESET_CODE || done !== 1'b0 || short !== 1'b0)
      fail("search resumed after reset");
    calibrate("search after reset", 5.2);

    // reset while a cal_en edge is in the synchroniser
    case_name = "reset during synchronisation";
    offset_mv = offset_for_crossing(57.2, 1'b0);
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

    // chopped mode, every new cal_en while chopping: the crossed code at code boundaries
    foreach (boundaries[i]) begin
      calibrate_chopped($sformatf("chopped, crossed crossing %0.2f", boundaries[i] + 0.02),
                        20.3, boundaries[i] + 0.02);
      calibrate_chopped($sformatf("chopped, crossed crossing %0.2f", boundaries[i] - 0.02),
                        44.8, boundaries[i] - 0.02);
    end

    // the straight code at code boundaries
    foreach (boundaries[i]) begin
      calibrate_chopped($sformatf("chopped, straight crossing %0.2f", boundaries[i] + 0.02),
                        boundaries[i] + 0.02, 37.3);
      calibrate_chopped($sformatf("chopped, straight crossing %0.2f", boundaries[i] - 0.02),
                        boundaries[i] - 0.02, 26.6);
    end

    // sat from either code
    calibrate_chopped("straight code at the low end", -30.0, 21.3);
    calibrate_chopped("straight code at the high end", 95.0, 40.8);
    calibrate_chopped("crossed code at the low end", 30.2, -30.0);
    calibrate_chopped("crossed code at the high end", 33.7, 95.0);
    calibrate_chopped("crossed code just beyond the low end", 12.1, -0.4);
    calibrate_chopped("crossed code just beyond the high end", 50.6, 63.4);
    calibrate_chopped("both codes at the ends", 95.0, -30.0);

    // every crossed code, away from the boundaries
    for (real crossing = -1.125; crossing < 64.5; crossing += 0.25)
      calibrate_chopped($sformatf("chopped sweep %0.3f", crossing), 0.5 * crossing + 15.3,
                        crossing);

    // a new cal_en with the crossed code and with the straight code on the DAC
    calibrate_chopped("first chopped search", 12.4, 50.3);
    @(negedge chop);
    calibrate_chopped("cal_en while chopping, crossed code on the DAC", 47.6, 9.8);
    @(posedge chop);
    calibrate_chopped("cal_en while chopping, straight code on the DAC", 3.3, 58.1);

    // chopped cal_en on each side of the boundary two periods before done
    cal_en_near_done("chopped cal_en before the boundary", 20.2, 50.1, 1'b0, 41.3, 7.7);
    cal_en_near_done("chopped cal_en after the boundary", 12.2, 50.1, 1'b1, 41.3, 7.7);
    calibrate_chopped("chopped search after an ignored cal_en", 40.1, 17.9);

    // chop_en falling during the straight search, then rising without a crossed code
    chop_en_in_straight_search("chop_en falling during the straight search", 23.3, 41.2, 1'b0, 12,
                               DONE_EDGE);
    case_name = "chop_en rising after a straight-only calibration";
    set_chop_en(1'b1);
    expect_no_chopping(10);
    calibrate_chopped("chopped search after a straight-only one", 23.3, 41.2);

    // chop_en rising during the straight search
    set_chop_en(1'b0);
    repeat (3) @(counted);
    chop_en_in_straight_search("chop_en rising during the straight search", 36.6, 18.4, 1'b1, 10,
                               CHOPPED_DONE_EDGE);
    calibrate_chopped("chopped search after that", 36.6, 18.4);

    // chop_en rising in the period where cal_en rises counts, one period later it does not
    chop_en_beside_cal_en("chop_en rising with cal_en", 0.25, 1);
    chop_en_beside_cal_en("chop_en rising a period after cal_en", 1.25, 0);

    // chop_en falling at the edge that would start the crossed search
    chop_en_in_straight_search("chop_en falling as the straight search ends", 8.1, 52.9, 1'b0, CHOP_EDGE,
                               CHOPPED_DONE_EDGE);

    // chop_en falling at the edge after chop rose, in the crossed search and at its end
    set_chop_en(1'b1);
    drop_crossed_search("chop_en falling as chop rises", CHOP_EDGE + 1, 1'b0, 1'b1);
    set_offsets(44.2, 95.0);
    drop_crossed_search("chop_en falling during the crossed search", 37, 1'b0, 1'b1);
    set_offsets(-30.0, 22.2);
    drop_crossed_search("chop_en falling during the crossed search, straight code pinned", 30, 1'b1,
                        1'b0);
    set_chop_en(1'b1);
    set_offsets(27.4, 35.1);
    drop_crossed_search("chop_en falling at the end of the crossed search", CHOPPED_DONE_EDGE, 1'b0,
                        1'b1);

    // chop_en falling while chopping, seen at an edge after chop was high and after it was low,
    // then rising again with both codes kept
    stop_and_resume("crossed code on the DAC", 29.3, 33.6, 10, 6'd29, 1'b1);
    stop_and_resume("straight code on the DAC", 61.3, 1.6, 11, 6'd61, 1'b0);

    // reset while chopping and during the crossed search
    calibrate_chopped("chopped search before a reset", 14.9, 48.3);
    case_name = "reset while chopping";
    repeat (3) @(counted);
    pulse_reset();
    expect_no_chopping(10);
    if (trim !== RESET_CODE || done !== 1'b0 || chop !== 1'b0)
      fail("chopping resumed after reset");
    calibrate_chopped("chopped search after a reset while chopping", 14.9, 48.3);

    case_name = "reset during the crossed search";
    set_offsets(52.4, 6.6);
    raise_cal_en(2);
    wait_until_edge(first_edge + 35);
    pulse_reset();
    expect_no_chopping(30);
    if (trim !== RESET_CODE || done !== 1'b0 || short !== 1'b0 || chop !== 1'b0)
      fail("crossed search resumed after reset");
    calibrate_chopped("chopped search after a reset in the crossed search", 52.4, 6.6);

    // pd in idle, in the straight search, at its last edge and at the edge after it
    set_chop_en(1'b0);
    repeat (3) @(counted);
    calibrate("straight search before power-down", 21.3);
    case_name = "pd in idle";
    earlier = searches;
    pulse_pd(edge_count + 5, 20);
    expect_after_wake(earlier, short_rises, 1'b1, 6'd21, 0);
    calibrate("search after power-down in idle", 40.7);
    pd_in_search("pd in the straight search", 9.6, 30.0, 12, 6'd41);
    pd_in_search("pd at the last edge of the straight search", 9.6, 30.0, DONE_EDGE, 6'd41);
    case_name = "pd at the edge after the straight search";
    earlier = searches;
    raise_cal_en(2);
    pulse_pd(first_edge + DONE_EDGE + 1, 8);
    expect_after_wake(earlier + 1, short_rises, 1'b1, 6'd10, 0);

    // a pd pulse shorter than a period, seen at one edge
    case_name = "pd for half a period in the straight search";
    offset_mv = offset_for_crossing(52.2, 1'b0);
    earlier = abandoned_searches;
    raise_cal_en(2);
    move_pd(1'b1, first_edge + 10);
    #(0.5 * PERIOD_NS);
    pd = 1'b0;
    wait_until_edge(first_edge + 15);
    if (abandoned_searches != earlier + 1 || done !== 1'b0 || trim !== 6'd10)
      fail($sformatf("search not abandoned: done %b trim %0d", done, trim));
    calibrate("search after half a period of pd", 52.2);

    // cal_en beside pd: in power-down, held across the wake edge, rising with pd, a period before
    // and after it, and on either side of the wake edge
    cal_en_beside_pd("cal_en while pd is high", edge_count + 10, 2, edge_count + 5, 15, 0, 0);
    cal_en_beside_pd("cal_en rising in power-down, high after it", edge_count + 10, 14,
                     edge_count + 5, 12, 0, 0);
    cal_en_beside_pd("cal_en and pd rising together", edge_count + 7, 2, edge_count + 10, 10, 0, 0);
    cal_en_beside_pd("cal_en rising a period before pd", edge_count + 6, 2, edge_count + 10, 10, 1,
                     0);
    cal_en_beside_pd("cal_en rising a period after pd", edge_count + 8, 2, edge_count + 10, 10, 0, 0);
    cal_en_beside_pd("cal_en rising after pd falls, before the wake edge", edge_count + 18, 2,
                     edge_count + 10, 10, 0, 0);
    cal_en_beside_pd("cal_en rising after the wake edge", edge_count + 20, 2, edge_count + 10, 10,
                     1, 1);
    if (trim !== 6'd52)
      fail($sformatf("code %0d after the search that followed the wake edge", trim));

    // pd with rst_n: a reset in power-down, pd rising and falling while rst_n is low
    case_name = "reset in power-down";
    pd_edge = edge_count + 4;
    move_pd(1'b1, pd_edge);
    wait_until_edge(pd_edge + 5);
    pulse_reset();
    repeat (6) @(counted);
    earlier = gated_edges;
    repeat (10) @(counted);
    if (gated_edges != earlier || trim !== RESET_CODE || done !== 1'b0)
      fail($sformatf("not parked after the reset: trim %0d done %b", trim, done));
    case_name = "pd falling in reset";
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    @(counted);
    #(0.4 * PERIOD_NS);
    pd = 1'b0;
    @(counted);
    #(0.5 * PERIOD_NS);
    rst_n = 1'b1;
    calibrate("search after pd fell in reset", 33.3);
    case_name = "pd rising in reset";
    @(counted);
    #(0.3 * PERIOD_NS);
    rst_n = 1'b0;
    @(counted);
    #(0.4 * PERIOD_NS);
    pd = 1'b1;
    @(counted);
    #(0.5 * PERIOD_NS);
    rst_n = 1'b1;
    repeat (5) @(counted);
    earlier = gated_edges;
    repeat (10) @(counted);
    if (gated_edges != earlier || trim !== RESET_CODE || done !== 1'b0)
      fail($sformatf("not parked after the reset: trim %0d done %b", trim, done));
    wake_edge = edge_count + 4;
    move_pd(1'b0, wake_edge);
    wait_until_edge(wake_edge);
    calibrate("search after pd rose in reset", 33.3);

    // pd while chopping, with each code on the DAC
    set_chop_en(1'b1);
    pd_while_chopping("crossed code on the DAC", 29.7, 35.2, 1'b1);
    pd_while_chopping("straight code on the DAC", 50.2, 11.6, 1'b0);

    // pd in the straight search of a chopped calibration with a crossed code from before
    calibrate_chopped("chopped search before pd in the straight search", 25.4, 38.2);
    pd_in_search("pd in the straight search of a chopped calibration", 7.3, 55.1, 15, 6'd25);
    calibrate_chopped("chopped search after pd in the straight search", 7.3, 55.1);
    codes_on_dac(straight_code, crossed_code);
    expect_code("straight", straight_code, 7.3);
    expect_code("crossed", crossed_code, 55.1);

    // pd in the crossed search after a reset, which left 32 as the crossed code: no chopping with
    // the new straight code until a complete calibration
    case_name = "reset before pd in the crossed search";
    pulse_reset();
    repeat (3) @(counted);
    pd_in_search("pd in the crossed search after a reset", 12.2, 50.3, CHOP_EDGE + 10, 6'd12);
    calibrate_chopped("chopped search after pd in the crossed search", 12.2, 50.3);
    codes_on_dac(straight_code, crossed_code);
    expect_code("straight", straight_code, 12.2);
    expect_code("crossed", crossed_code, 50.3);

    // pd at the edges where the crossed search starts and ends
    pd_in_search("pd at the edge that ends the straight search", 44.4, 18.9, CHOP_EDGE, 6'd12);
    pd_in_search("pd at the first edge of the crossed search", 44.4, 18.9, CHOP_EDGE + 1, 6'd44);
    pd_in_search("pd at the last edge of the crossed search", 27.7, 18.9, CHOPPED_DONE_EDGE, 6'd28);
    case_name = "pd at the edge after both searches";
    earlier = searches;
    raise_cal_en(2);
    pulse_pd(first_edge + CHOPPED_DONE_EDGE + 1, 8);
    expect_after_wake(earlier + 1, short_rises, 1'b1, 6'd28, 1);

    // chop_en falling in power-down: it acts at the third edge of the gated clock
    calibrate_chopped("chopped search before chop_en falls in power-down", 31.1, 36.6);
    case_name = "chop_en falling in power-down";
    fork
      pulse_pd(edge_count + 4, 12);
      begin
        wait_until_edge(edge_count + 8);
        set_chop_en(1'b0);
      end
    join
    wait_until_edge(wake_edge + 6);
    if (chop !== 1'b0 || trim !== 6'd31 || done !== 1'b1)
      fail($sformatf("chopping did not stop: chop %b trim %0d done %b", chop, trim, done));
    case_name = "chop_en rising after power-down";
    rises = chop_rises;
    set_chop_en(1'b1);
    repeat (8) @(counted);
    if (chop_rises < rises + 2)
      fail("chopping did not resume");

    // back to straight-only calibration
    set_chop_en(1'b0);
    repeat (3) @(counted);
    calibrate("straight search after chopping", 18.8);

    $display("searches checked: %0d (%0d with both codes, %0d crossed searches dropped)",
             searches, chopped_searches, dropped_searches);
    $display("searches abandoned in power-down: %0d, cal_en edges ignored for pd: %0d",
             abandoned_searches, ignored_starts);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(1_000_000_000.0);
    $display("Error: logic bench did not finish");
    $fatal(1);
  end

endmodule
