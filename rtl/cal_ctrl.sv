// Offset calibration controller for the Sonzero preamplifier.
//
// A rising cal_en shorts the amplifier inputs and runs a 6-bit successive
// approximation on the trim DAC, from bit 5 down to bit 0. Each bit gets two
// settling periods and one comparator strobe, and the bit is cleared when the
// comparator reports the output above the reference. The final code is held
// with done asserted, and sat flags a code pinned at either end of the range.
//
// With chop_en high as cal_en is taken, a second search follows with chop high
// and the decision inverted, because the crossed choppers reverse the trim's
// effect on the output. After done, chop toggles at every rising edge and trim
// switches with it between the straight and the crossed code. chop_en passes
// two flops, so chop follows it at the third rising edge after it moves.
//
// We never lose the straight code to a falling chop_en. A straight search then
// ends on its own, a crossed search is dropped with done raised at once, and
// chopping stops with chop low. A rising chop_en restarts chopping only when
// the last calibration finished its crossed search.

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp,
  input  logic       chop_en,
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

  function automatic logic pinned(input logic [5:0] code);
    pinned = (code == 6'd0) || (code == 6'd63);
  endfunction

  // cal_en synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 3'b000;
    else
      sync <= {sync[1:0], cal_en};
  end

  assign start = sync[1] & ~sync[2];

  // chop_en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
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
  always_ff @(posedge clk or negedge rst_n) begin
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
    end else if (state != IDLE && chop && !chop_mode) begin
      // Crossed search dropped, done with the straight code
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
