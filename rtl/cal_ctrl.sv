// Offset calibration controller for the Sonzero preamplifier. A rising cal_en shorts the
// inputs and runs a 6-bit successive approximation on the trim DAC, and with chop_en high a
// second search in the crossed phase, after which chop toggles at every clock edge with trim
// following it between the two codes. A high pd parks short, cmp_clk and chop low with the codes
// held, abandons a search under way with done low and no chopping until the next complete
// calibration, and stops the clock of every flop but its own synchroniser. cal_en, chop_en and
// pd each pass two flops, so each acts at the third rising edge after it moves.

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp,
  input  logic       chop_en,
  input  logic       pd,
  output logic [5:0] trim,
  // The port name short is also a C++ keyword, which Verilator flags at the top level.
  /* verilator lint_off SYMRSVDWORD */
  output logic       short,
  /* verilator lint_on SYMRSVDWORD */
  output logic       cmp_clk,
  output logic       done,
  output logic       sat,
  output logic       chop
);

  localparam logic [5:0] MID_CODE = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL,
    STROBE,
    FINISH
  } state_t;

  state_t     state;
  logic [1:0] count;
  logic [2:0] bit_index;
  logic [2:0] sync;
  logic       start;
  logic [1:0] chop_sync;
  logic       chop_mode;
  logic       chopped;
  logic       keep_chopped;
  logic [5:0] straight_code;
  logic [5:0] crossed_code;
  logic [1:0] pd_sync;
  logic       power_down;
  logic       asleep;
  logic       clock_enable;
  logic       gated_clk;

  function automatic logic pinned(input logic [5:0] code);
    pinned = (code == 6'd0) || (code == 6'd63);
  endfunction

  // pd synchroniser, the only flops on the free-running clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      pd_sync <= 2'b00;
    else
      pd_sync <= {pd_sync[0], pd};
  end

  assign power_down = pd_sync[1];

  // Clock gate. The gate passes the edge that first sees power_down high, so that the sequencer
  // parks, and opens again for the edge that first sees it low.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      asleep <= 1'b0;
    else
      asleep <= power_down;
  end

  assign clock_enable = ~(power_down & asleep);

  sg13g2_lgcp_1 clock_gate (
    .CLK (clk),
    .GATE(clock_enable),
    .GCLK(gated_clk)
  );

  // cal_en synchroniser and edge detect. Power-down fills it with ones, so a cal_en that rose
  // meanwhile, or is still high when the clock returns, needs a new rising edge.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 3'b000;
    else if (power_down)
      sync <= 3'b111;
    else
      sync <= {sync[1:0], cal_en};
  end

  assign start = sync[1] & ~sync[2];

  // chop_en synchroniser
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      chop_sync <= 2'b00;
    else
      chop_sync <= {chop_sync[0], chop_en};
  end

  assign chop_mode = chop_sync[1];

  // chopped is set when a calibration starts in chopped mode and cleared by any low chop_en
  // during its searches. After done it tells whether a crossed code exists.
  assign keep_chopped = chopped & chop_mode;

  // Sequencer. Outside IDLE, chop high marks the crossed search.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      count         <= 2'd0;
      bit_index     <= 3'd5;
      trim          <= MID_CODE;
      short         <= 1'b0;
      cmp_clk       <= 1'b0;
      done          <= 1'b0;
      sat           <= 1'b0;
      chop          <= 1'b0;
      chopped       <= 1'b0;
      straight_code <= MID_CODE;
      crossed_code  <= MID_CODE;
    end else if (power_down) begin
      // Parked with the straight code. An abandoned search leaves done low and no crossed code.
      state   <= IDLE;
      trim    <= straight_code;
      short   <= 1'b0;
      cmp_clk <= 1'b0;
      chop    <= 1'b0;
      if (state != IDLE)
        chopped <= 1'b0;
    end else if (state != IDLE && chop && !chop_mode) begin
      // A low chop_en drops the crossed search, with done and the straight code at once
      state   <= IDLE;
      trim    <= straight_code;
      short   <= 1'b0;
      cmp_clk <= 1'b0;
      done    <= 1'b1;
      sat     <= pinned(straight_code);
      chop    <= 1'b0;
      chopped <= 1'b0;
    end else begin
      if (state != IDLE && !chop_mode)
        chopped <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state     <= SETTLE;
            count     <= 2'd0;
            bit_index <= 3'd5;
            trim      <= MID_CODE;
            short     <= 1'b1;
            done      <= 1'b0;
            sat       <= 1'b0;
            chop      <= 1'b0;
            chopped   <= chop_mode;
          end else if (keep_chopped) begin
            chop <= ~chop;
            trim <= chop ? straight_code : crossed_code;
          end else if (chop) begin
            chop <= 1'b0;
            trim <= straight_code;
          end
        end

        // Four periods at mid scale after short or chop rises
        SETTLE: begin
          count <= count + 2'd1;
          if (count == 2'd3) begin
            state <= TRIAL;
            count <= 2'd0;
          end
        end

        // Two periods for the trial code to settle
        TRIAL: begin
          count <= count + 2'd1;
          if (count == 2'd1) begin
            state   <= STROBE;
            count   <= 2'd0;
            cmp_clk <= 1'b1;
          end
        end

        // Decision on the edge that ends the strobe, inverted in the crossed search
        STROBE: begin
          cmp_clk <= 1'b0;
          if (cmp ^ chop)
            trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= FINISH;
          end else begin
            state                  <= TRIAL;
            bit_index              <= bit_index - 3'd1;
            trim[bit_index - 3'd1] <= 1'b1;
          end
        end

        FINISH: begin
          if (!chop) begin
            straight_code <= trim;
            if (keep_chopped) begin
              // Crossed search
              state     <= SETTLE;
              count     <= 2'd0;
              bit_index <= 3'd5;
              trim      <= MID_CODE;
              chop      <= 1'b1;
            end else begin
              state <= IDLE;
              short <= 1'b0;
              done  <= 1'b1;
              sat   <= pinned(trim);
            end
          end else begin
            // Both codes held, chopping starts in the straight phase
            state        <= IDLE;
            crossed_code <= trim;
            trim         <= straight_code;
            short        <= 1'b0;
            done         <= 1'b1;
            sat          <= pinned(straight_code) || pinned(trim);
            chop         <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
