`timescale 1ns / 1ps

module calibration_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       above,
    input  logic       band,
    input  logic       c2,
    input  logic       c3,
    output logic       osc_on,
    output logic [3:0] tailcode,
    output logic       done,
    output logic       shortfall,
    output logic       base1,
    output logic       base2,
    output logic       extra1,
    output logic [3:0] code1,
    output logic [3:0] code2,
    output logic       bypass,
    output logic       bypass_n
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

  typedef struct packed {
    logic band;
    logic c2;
    logic c3;
  } setting_t;

  localparam int HOLD_CYCLES = 16;

  typedef struct packed {
    logic [$clog2(HOLD_CYCLES+1)-1:0] count;
    logic                             bypass;
  } hold_t;

  localparam logic [3:0] CODE_START = 4'b1000;
  localparam logic [3:0] CODE_MAX = 4'b1111;

  // loaded by reset and by a low en alike
  localparam registers_t IDLE_REGISTERS = '{IDLE, 4'b0000, 1'b0, 4'b0000, 1'b0, 1'b0};

  // loaded by reset only
  localparam hold_t RESET_HOLD = '{'0, 1'b1};

  // base leg of tail2 and the low band's extra leg on tail1
  function automatic logic [1:0] base_legs(input setting_t value);
    return {value.band, ~value.band & (value.c2 | value.c3)};
  endfunction

  logic [1:0] reset_stages;
  logic       reset_n;
  setting_t   setting_sampled;
  setting_t   setting_synced;
  setting_t   setting;
  registers_t registers;
  registers_t registers_next;
  hold_t      hold;
  hold_t      hold_next;
  logic [3:0] kept;
  logic       restart;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_stages <= 2'b00;
    else reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_n = reset_stages[1];

  // band and code synchronizers and the setting the lines use. they are never
  // reset, so they carry the pins' levels by the time the reset synchronizer
  // lets osc_on rise
  always_ff @(posedge clk) begin
    setting_sampled <= '{band, c2, c3};
    setting_synced  <= setting_sampled;
    setting         <= setting_synced;
  end

  assign osc_on    = registers.osc_on;
  assign tailcode  = registers.tailcode;
  assign done      = registers.done;
  assign shortfall = registers.shortfall;

  // tail dac lines
  assign base1           = registers.osc_on;
  assign {base2, extra1} = {2{registers.osc_on}} & base_legs(setting);
  assign code1           = registers.osc_on ? registers.tailcode : 4'b0000;
  assign code2           = (registers.osc_on & setting.band) ? registers.tailcode : 4'b0000;
  assign bypass          = hold.bypass;
  assign bypass_n        = ~hold.bypass;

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

  // the count loads on the edge where the lines take the synchronized
  // setting, so the bypass closes no later than a base leg switches
  assign restart = registers_next.osc_on
                 & (~registers.osc_on | (base_legs(setting_synced) != base_legs(setting)));

  // base-line bypass hold
  always @(*) begin
    hold_next = hold;
    if (restart) hold_next.count = HOLD_CYCLES;
    else if (hold.count != 0) hold_next.count = hold.count - 1'b1;
    hold_next.bypass = ~registers_next.osc_on | (hold_next.count != 0);
  end

  // reset asserts at once and releases on an edge, while en acts only on an edge
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      registers <= IDLE_REGISTERS;
      hold      <= RESET_HOLD;
    end else begin
      registers <= registers_next;
      hold      <= hold_next;
    end
  end

endmodule
