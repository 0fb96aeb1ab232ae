`timescale 1ns / 1ps

module calibration_fsm_reset_tb;

  localparam realtime CLOCK_PERIOD = 31.25ns;
  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES = 20;

  // one instance for each level of en and above, every one from power-up
  localparam int CASES = 4;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             clock_running = 1'b0;
  logic [CASES-1:0] osc_on;
  logic [3:0]       tailcode  [CASES];
  logic [CASES-1:0] done;
  logic [CASES-1:0] shortfall;

  for (genvar index = 0; index < CASES; index++) begin : held
    calibration_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (1'(index >> 1)),
        .above    (1'(index)),
        .osc_on   (osc_on[index]),
        .tailcode (tailcode[index]),
        .done     (done[index]),
        .shortfall(shortfall[index])
    );
  end

  always #(CLOCK_PERIOD / 2) if (clock_running) clk = ~clk;

  int unknown_outputs = 0;

  task automatic check_bit(input int index, input string name, input logic value,
                           input string when);
    if (value === 1'bx || value === 1'bz) begin
      unknown_outputs++;
      $display("unknown output, en %0d above %0d, %s: %s is %b", index >> 1, index & 1, when,
               name, value);
    end
  endtask

  task automatic check_outputs(input string when);
    for (int index = 0; index < CASES; index++) begin
      check_bit(index, "osc_on", osc_on[index], when);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        check_bit(index, $sformatf("tailcode[%0d]", bit_index), tailcode[index][bit_index], when);
      check_bit(index, "done", done[index], when);
      check_bit(index, "shortfall", shortfall[index], when);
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

    @(negedge clk);
    rst_n = 1'b1;
    #1 check_outputs("reset released");
    for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #1 check_outputs($sformatf("clock edge %0d after release", cycle));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
