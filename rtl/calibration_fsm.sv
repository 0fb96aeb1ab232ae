`timescale 1ns / 1ps

module calibration_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       above,
    output logic       osc_on,
    output logic [3:0] tailcode,
    output logic       done,
    output logic       shortfall
);

  typedef enum logic [2:0] {
    IDLE,
    WARM1,
    WARM2,
    SEARCH,
    CONFIRM,
    HOLD
  } state_t;

  localparam logic [3:0] CODE_START = 4'b1000;
  localparam logic [3:0] CODE_MAX = 4'b1111;

  state_t     state;
  logic [3:0] probe;
  logic [3:0] kept;

  // drop the bit under trial once the amplitude is above target
  assign kept = above ? (tailcode & ~probe) : tailcode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      probe     <= 4'b0000;
      osc_on    <= 1'b0;
      tailcode  <= 4'b0000;
      done      <= 1'b0;
      shortfall <= 1'b0;
    // en is taken without a synchroniser so that osc_on rises on the first
    // edge, which holds only while en comes from the clk domain
    end else if (!en) begin
      state     <= IDLE;
      probe     <= 4'b0000;
      osc_on    <= 1'b0;
      tailcode  <= 4'b0000;
      done      <= 1'b0;
      shortfall <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state    <= WARM1;
          probe    <= CODE_START;
          osc_on   <= 1'b1;
          tailcode <= CODE_START;
        end

        // oscillator start-up at the initial code
        WARM1: state <= WARM2;
        WARM2: state <= SEARCH;

        // successive approximation
        SEARCH: begin
          probe <= probe >> 1;
          if (probe == 4'b0001) begin
            tailcode <= kept;
            state    <= CONFIRM;
          end else begin
            tailcode <= kept | (probe >> 1);
          end
        end

        // tailcode holds the largest code found short of the target, so the
        // answer is one code up, unless code 0 reaches the target by itself
        CONFIRM: begin
          if (!above) begin
            if (tailcode == CODE_MAX) shortfall <= 1'b1;
            else tailcode <= tailcode + 4'd1;
          end
          done  <= 1'b1;
          state <= HOLD;
        end

        HOLD: state <= HOLD;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
