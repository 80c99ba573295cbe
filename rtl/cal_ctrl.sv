// Offset calibration controller for the Sonzero preamplifier.
//
// A rising cal_en shorts the amplifier inputs and runs a 6-bit successive
// approximation on the trim DAC, from bit 5 down to bit 0. Each bit gets two
// settling periods and one comparator strobe, and the bit is cleared when the
// comparator reports the output above the reference. The final code is held
// with done asserted, and sat flags a code pinned at either end of the range.

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp,
  output logic [5:0] trim,
  // The port name short is also a C++ keyword, which Verilator flags at the top level.
  /* verilator lint_off SYMRSVDWORD */
  output logic       short,
  /* verilator lint_on SYMRSVDWORD */
  output logic       cmp_clk,
  output logic       done,
  output logic       sat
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

  // cal_en synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 3'b000;
    else
      sync <= {sync[1:0], cal_en};
  end

  assign start = sync[1] & ~sync[2];

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= 2'd0;
      bit_index <= 3'd5;
      trim      <= MID_CODE;
      short     <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      sat       <= 1'b0;
    end else begin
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
          end
        end

        // Four periods with the inputs shorted, code at mid scale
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

        // Decision on the edge that ends the strobe
        STROBE: begin
          cmp_clk <= 1'b0;
          if (cmp)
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
          state <= IDLE;
          short <= 1'b0;
          done  <= 1'b1;
          sat   <= (trim == 6'd0) || (trim == 6'd63);
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
