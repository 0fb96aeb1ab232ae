`timescale 1ns / 1ps

module calibration_fsm_reset_tb;

  localparam realtime CLOCK_PERIOD = 31.25ns;
  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES = 40;

  // one instance for each level of en and above and each way of driving
  // band, c2 and c3, every one from power-up
  localparam int LEVELS = 4;
  localparam int CASES = 3 * LEVELS;
  localparam int STEADY = 0;
  localparam int UNKNOWN_IN_RESET = 1;
  localparam int TOGGLING = 2;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             clock_running = 1'b0;
  logic [CASES-1:0] band;
  logic [CASES-1:0] c2;
  logic [CASES-1:0] c3;
  logic [CASES-1:0] osc_on;
  logic [3:0]       tailcode  [CASES];
  logic [CASES-1:0] done;
  logic [CASES-1:0] shortfall;
  logic [CASES-1:0] base1;
  logic [CASES-1:0] base2;
  logic [CASES-1:0] extra1;
  logic [3:0]       code1     [CASES];
  logic [3:0]       code2     [CASES];
  logic [CASES-1:0] bypass;
  logic [CASES-1:0] bypass_n;

  for (genvar index = 0; index < CASES; index++) begin : held
    calibration_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (1'(index >> 1)),
        .above    (1'(index)),
        .band     (band[index]),
        .c2       (c2[index]),
        .c3       (c3[index]),
        .osc_on   (osc_on[index]),
        .tailcode (tailcode[index]),
        .done     (done[index]),
        .shortfall(shortfall[index]),
        .base1    (base1[index]),
        .base2    (base2[index]),
        .extra1   (extra1[index]),
        .code1    (code1[index]),
        .code2    (code2[index]),
        .bypass   (bypass[index]),
        .bypass_n (bypass_n[index])
    );
  end

  always #(CLOCK_PERIOD / 2) if (clock_running) clk = ~clk;

  function automatic int mode(input int index);
    return index / LEVELS;
  endfunction

  function automatic string mode_name(input int index);
    case (mode(index))
      STEADY: return "steady";
      UNKNOWN_IN_RESET: return "unknown in reset";
      default: return "toggling";
    endcase
  endfunction

  // band, c2 and c3 of each instance
  task automatic drive_setting(input int index, input logic [2:0] setting);
    {band[index], c2[index], c3[index]} = setting;
  endtask

  initial begin
    for (int index = 0; index < CASES; index++)
      case (mode(index))
        STEADY: drive_setting(index, {1'(index), 2'b01});
        UNKNOWN_IN_RESET: drive_setting(index, 3'bxxx);
        default: drive_setting(index, 3'b000);
      endcase
  end

  // toggling pins run at periods unrelated to the clock's, through reset as well
  for (genvar index = 0; index < CASES; index++) begin : toggled
    if (index / LEVELS == TOGGLING) begin : pins
      always #(47.3ns + index * 1.1ns) band[index] = ~band[index];
      always #(71.9ns) c2[index] = ~c2[index];
      always #(103.7ns) c3[index] = ~c3[index];
    end
  end

  int unknown_outputs = 0;

  task automatic check_bit(input int index, input string name, input logic value,
                           input string when);
    if (value === 1'bx || value === 1'bz) begin
      unknown_outputs++;
      $display("unknown output, en %0d above %0d band c2 c3 %s, %s: %s is %b", (index >> 1) & 1,
               index & 1, mode_name(index), when, name, value);
    end
  endtask

  task automatic check_code(input int index, input string name, input logic [3:0] value,
                            input string when);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      check_bit(index, $sformatf("%s[%0d]", name, bit_index), value[bit_index], when);
  endtask

  task automatic check_outputs(input string when);
    for (int index = 0; index < CASES; index++) begin
      check_bit(index, "osc_on", osc_on[index], when);
      check_code(index, "tailcode", tailcode[index], when);
      check_bit(index, "done", done[index], when);
      check_bit(index, "shortfall", shortfall[index], when);
      check_bit(index, "base1", base1[index], when);
      check_bit(index, "base2", base2[index], when);
      check_bit(index, "extra1", extra1[index], when);
      check_code(index, "code1", code1[index], when);
      check_code(index, "code2", code2[index], when);
      check_bit(index, "bypass", bypass[index], when);
      check_bit(index, "bypass_n", bypass_n[index], when);
    end
  endtask

  initial begin
    // reset with the clock stopped, so only the asynchronous path can clear the outputs
    #10 rst_n = 1'b0;
    #1 check_outputs("reset asserted, clock stopped");

    clock_running = 1'b1;
    repeat (RESET_CYCLES) begin
      @(posedge clk);
      #1 check_outputs("reset held over a clock edge");
    end

    // unknown pins take their levels as rst_n rises
    @(negedge clk);
    rst_n = 1'b1;
    for (int index = 0; index < CASES; index++)
      if (mode(index) == UNKNOWN_IN_RESET) drive_setting(index, {1'(index), 2'b10});
    #1 check_outputs("reset released");
    for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #1 check_outputs($sformatf("clock edge %0d after release", cycle));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
