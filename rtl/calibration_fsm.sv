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

  typedef struct packed {
    state_t     state;
    logic [3:0] probe;
    logic       osc_on;
    logic [3:0] tailcode;
    logic       done;
    logic       shortfall;
  } registers_t;

  localparam logic [3:0] CODE_START = 4'b1000;
  localparam logic [3:0] CODE_MAX = 4'b1111;

  // loaded by reset and by a low en alike
  localparam registers_t IDLE_REGISTERS = '{IDLE, 4'b0000, 1'b0, 4'b0000, 1'b0, 1'b0};

  registers_t registers;
  registers_t registers_next;
  logic [3:0] kept;

  assign osc_on    = registers.osc_on;
  assign tailcode  = registers.tailcode;
  assign done      = registers.done;
  assign shortfall = registers.shortfall;

  // drop the bit under trial once the amplitude is above target
  assign kept = above ? (registers.tailcode & ~registers.probe) : registers.tailcode;

  // en is taken without a synchroniser so that osc_on rises on the first
  // edge, which holds only while en comes from the clk domain
  // always @(*) rather than always_comb, because Icarus warns on every build
  // that it cannot narrow always_comb's sensitivity to single struct members
  always @(*) begin
    registers_next = registers;
    if (!en) begin
      registers_next = IDLE_REGISTERS;
    end else begin
      case (registers.state)
        IDLE: begin
          registers_next.state    = WARM1;
          registers_next.probe    = CODE_START;
          registers_next.osc_on   = 1'b1;
          registers_next.tailcode = CODE_START;
        end

        // oscillator start-up at the initial code
        WARM1: registers_next.state = WARM2;
        WARM2: registers_next.state = SEARCH;

        // successive approximation
        SEARCH: begin
          registers_next.probe = registers.probe >> 1;
          if (registers.probe == 4'b0001) begin
            registers_next.tailcode = kept;
            registers_next.state    = CONFIRM;
          end else begin
            registers_next.tailcode = kept | (registers.probe >> 1);
          end
        end

        // tailcode holds the largest code found short of the target, so the
        // answer is one code up, unless code 0 reaches the target by itself
        CONFIRM: begin
          if (!above) begin
            if (registers.tailcode == CODE_MAX) registers_next.shortfall = 1'b1;
            else registers_next.tailcode = registers.tailcode + 4'd1;
          end
          registers_next.done  = 1'b1;
          registers_next.state = HOLD;
        end

        HOLD: registers_next.state = HOLD;

        default: registers_next.state = IDLE;
      endcase
    end
  end

  // the reset stays asynchronous, while en acts only on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) registers <= IDLE_REGISTERS;
    else registers <= registers_next;
  end

endmodule
