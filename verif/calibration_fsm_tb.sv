`timescale 1ns / 1ps

module calibration_fsm_tb;

  localparam realtime CLOCK_PERIOD = 31.25ns;
  localparam realtime SETTLE_TIME = 4ns;
  localparam int DONE_CYCLES = 16;
  localparam int HOLD_CYCLES = 4;
  localparam logic [3:0] CODE_START = 4'd8;
  localparam int CODES = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       above;
  logic       osc_on;
  logic [3:0] tailcode;
  logic       done;
  logic       shortfall;

  calibration_fsm dut (
      .clk,
      .rst_n,
      .en,
      .above,
      .osc_on,
      .tailcode,
      .done,
      .shortfall
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // comparator against the current table
  string      table_name;
  int         target_mv;
  int         amplitude_mv[CODES];
  int         table_count = 0;
  logic [3:0] settled_code;
  logic       settled_on;

  always @(tailcode) settled_code <= #SETTLE_TIME tailcode;
  always @(osc_on) settled_on <= #SETTLE_TIME osc_on;

  always @(settled_code, settled_on, table_count) begin
    if (settled_on !== 1'b1 || $isunknown(settled_code)) above = 1'b0;
    else above = amplitude_mv[settled_code] > target_mv;
  end

  // expected answer
  int expected_code;
  bit expected_shortfall;

  task automatic expect_from_table();
    expected_code = CODES - 1;
    expected_shortfall = 1'b1;
    for (int code = 0; code < CODES; code++) begin
      if (amplitude_mv[code] > target_mv) begin
        expected_code = code;
        expected_shortfall = 1'b0;
        break;
      end
    end
  endtask

  // checks
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s, %s", table_name, what);
    end
  endtask

  function automatic string outputs();
    return $sformatf("osc_on %b tailcode %0d done %b shortfall %b", osc_on, tailcode, done,
                     shortfall);
  endfunction

  task automatic expect_idle(input string when);
    check(osc_on === 1'b0 && tailcode === 4'd0 && done === 1'b0 && shortfall === 1'b0,
          $sformatf("%s: %s, expected idle", when, outputs()));
  endtask

  task automatic next_cycle();
    @(posedge clk);
    @(negedge clk);
  endtask

  // en changes at the falling edge, as it comes from the clk domain
  task automatic run_search(input string label);
    int cycles;
    logic [3:0] result;

    if (en !== 1'b1) begin
      en = 1'b1;
      #1;
      expect_idle({label, ", en raised before the clock edge"});
    end

    cycles = 0;
    while (cycles < DONE_CYCLES) begin
      next_cycle();
      cycles++;
      if (cycles == 1)
        check(osc_on === 1'b1 && tailcode === CODE_START && done === 1'b0,
              $sformatf("%s, first edge: %s, expected osc_on 1 at code %0d", label, outputs(),
                        CODE_START));
      check(osc_on === 1'b1, $sformatf("%s, cycle %0d: osc_on %b during the search", label,
                                       cycles, osc_on));
      if (done === 1'b1) break;
      check(done === 1'b0 && shortfall === 1'b0,
            $sformatf("%s, cycle %0d: %s before done", label, cycles, outputs()));
    end

    if (done !== 1'b1) begin
      check(1'b0, $sformatf("%s: no done within %0d cycles", label, DONE_CYCLES));
      return;
    end

    check(tailcode === 4'(expected_code) && shortfall === expected_shortfall,
          $sformatf("%s: tailcode %0d shortfall %b, expected %0d and %b", label, tailcode,
                    shortfall, expected_code, expected_shortfall));

    result = tailcode;
    repeat (HOLD_CYCLES) begin
      next_cycle();
      check(osc_on === 1'b1 && done === 1'b1 && tailcode === result &&
                shortfall === expected_shortfall,
            $sformatf("%s, held after done: %s", label, outputs()));
    end
  endtask

  task automatic drop_enable(input string label);
    en = 1'b0;
    next_cycle();
    expect_idle({label, ", first edge after en fell"});
    next_cycle();
    expect_idle({label, ", second edge after en fell"});
  endtask

  task automatic apply_reset();
    en = 1'b0;
    #3 rst_n = 1'b0;
    #1 expect_idle("reset asserted");
    next_cycle();
    rst_n = 1'b1;
    next_cycle();
    expect_idle("after reset");
  endtask

  task automatic run_table();
    expect_from_table();
    $display("table %s: target %0d mV, expected tailcode %0d shortfall %0d", table_name,
             target_mv, expected_code, expected_shortfall);

    apply_reset();
    run_search("first search");
    drop_enable("after done");
    run_search("new enable after done");
    drop_enable("after the second search");

    // en dropped at each step of a search
    for (int step = 1; step < DONE_CYCLES; step++) begin
      en = 1'b1;
      repeat (step) next_cycle();
      drop_enable($sformatf("en dropped %0d cycles after it rose", step));
      run_search($sformatf("search after en dropped at cycle %0d", step));
      drop_enable($sformatf("end of search after en dropped at cycle %0d", step));
    end

    // reset asserted between clock edges at each step, released with en still high
    for (int step = 1; step < DONE_CYCLES; step++) begin
      en = 1'b1;
      repeat (step) next_cycle();
      #5 rst_n = 1'b0;
      #1 expect_idle($sformatf("reset asserted %0d cycles after en rose", step));
      next_cycle();
      expect_idle($sformatf("reset held %0d cycles after en rose", step));
      rst_n = 1'b1;
      run_search($sformatf("search after reset at cycle %0d", step));
      drop_enable($sformatf("end of search after reset at cycle %0d", step));
    end
  endtask

  // table files
  task automatic read_tables(input string path);
    int file;
    int fields;
    int line_number;
    int tables_here;
    string line;
    string first;
    string extra;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open table file %s", path);

    line_number = 0;
    tables_here = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if ($sscanf(line, "%s", first) != 1) continue;
      if (first.substr(0, 0) == "#") continue;

      fields = $sscanf(
          line,
          "%s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %s",
          table_name,
          target_mv,
          amplitude_mv[0],
          amplitude_mv[1],
          amplitude_mv[2],
          amplitude_mv[3],
          amplitude_mv[4],
          amplitude_mv[5],
          amplitude_mv[6],
          amplitude_mv[7],
          amplitude_mv[8],
          amplitude_mv[9],
          amplitude_mv[10],
          amplitude_mv[11],
          amplitude_mv[12],
          amplitude_mv[13],
          amplitude_mv[14],
          amplitude_mv[15],
          extra
      );
      if (fields != 2 + CODES) $fatal(1, "%s:%0d: expected a name and 17 integers", path, line_number);

      table_count++;
      tables_here++;
      @(negedge clk);
      run_table();
    end
    $fclose(file);

    if (tables_here == 0) $fatal(1, "no table in %s", path);
  endtask

  initial begin
    string key;
    string path;
    int files;

    files = 0;
    @(negedge clk);
    for (int index = 1; index <= 9; index++) begin
      key = $sformatf("tables%0d=%%s", index);
      if ($value$plusargs(key, path)) begin
        files++;
        read_tables(path);
      end
    end
    if (files == 0) $fatal(1, "no table file given (+tables1=PATH)");

    $display("tables = %0d", table_count);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
