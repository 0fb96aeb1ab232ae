`timescale 1ns / 1ps

module calibration_fsm_tb;

  localparam realtime CLOCK_PERIOD = 31.25ns;
  localparam realtime SETTLE_TIME = 4ns;
  localparam int DONE_CYCLES = 16;
  localparam int HOLD_CYCLES = 4;
  localparam logic [3:0] CODE_START = 4'd8;
  localparam int CODES = 16;
  localparam int RESET_CYCLES = 2;
  localparam int BYPASS_CYCLES = 16;
  localparam int SETTING_CYCLES = 3;
  localparam realtime STOP_TIME = 2us;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       above;
  logic       band = 1'b0;
  logic       c2 = 1'b0;
  logic       c3 = 1'b0;
  logic       osc_on;
  logic [3:0] tailcode;
  logic       done;
  logic       shortfall;
  logic       base1;
  logic       base2;
  logic       extra1;
  logic [3:0] code1;
  logic [3:0] code2;
  logic       bypass;
  logic       bypass_n;

  calibration_fsm dut (
      .clk,
      .rst_n,
      .en,
      .above,
      .band,
      .c2,
      .c3,
      .osc_on,
      .tailcode,
      .done,
      .shortfall,
      .base1,
      .base2,
      .extra1,
      .code1,
      .code2,
      .bypass,
      .bypass_n
  );

  always #(CLOCK_PERIOD / 2) if (clock_running) clk = ~clk;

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

  // line checker state
  bit      checking = 1'b0;
  int      edges = 0;
  int      stable_edges = 0;
  realtime setting_changed = 0;
  int      restarts = 0;
  int      restart_edge = -1;
  int      hold_edges = BYPASS_CYCLES;
  int      output_changes = 0;
  realtime bypass_closed = 0;
  logic    was_on = 1'b0;
  logic    was_base2 = 1'b0;
  logic    was_extra1 = 1'b0;
  int      vectors = 0;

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

  // the logic leaves reset on the second edge after rst_n rises
  task automatic release_reset(input string label);
    rst_n = 1'b1;
    for (int edge_index = 1; edge_index <= RESET_CYCLES; edge_index++) begin
      next_cycle();
      expect_idle($sformatf("%s, edge %0d after rst_n rose", label, edge_index));
    end
  endtask

  task automatic apply_reset();
    en = 1'b0;
    #3 rst_n = 1'b0;
    #1 expect_idle("reset asserted");
    checking = 1'b1;
    next_cycle();
    release_reset("after reset");
  endtask

  task automatic run_table();
    expect_from_table();
    $display("table %s: target %0d mV, expected tailcode %0d shortfall %0d", table_name,
             target_mv, expected_code, expected_shortfall);

    // each table runs in another band and code setting
    {band, c2, c3} = 3'(table_count);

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
      release_reset($sformatf("reset at cycle %0d released with en high", step));
      run_search($sformatf("search after reset at cycle %0d", step));
      drop_enable($sformatf("end of search after reset at cycle %0d", step));
    end
  endtask

  // tail dac lines, checked on every edge once the first reset is applied
  function automatic string lines();
    return $sformatf("band %b c2 %b c3 %b: %s base1 %b base2 %b extra1 %b code1 %0d code2 %0d%s",
                     band, c2, c3, outputs(), base1, base2, extra1, code1, code2,
                     $sformatf(" bypass %b bypass_n %b", bypass, bypass_n));
  endfunction

  // Icarus reads $isunknown of a concatenation wrongly, so the lines are
  // gathered into one vector first
  function automatic logic [17:0] line_values();
    return {osc_on, tailcode, base1, base2, extra1, code1, code2, bypass, bypass_n};
  endfunction

  task automatic check_lines();
    logic restarted;
    logic expected_bypass;
    logic [17:0] values;

    values = line_values();
    check(!$isunknown(values), $sformatf("edge %0d: unknown line, %s", edges, lines()));
    check(bypass_n === ~bypass, $sformatf("edge %0d: bypass_n not inverse, %s", edges, lines()));
    check(base1 === osc_on && code1 === (osc_on ? tailcode : 4'd0),
          $sformatf("edge %0d: tail1 lines, %s", edges, lines()));
    check(code2 === (base2 ? tailcode : 4'd0) && !(base2 && extra1) &&
              (osc_on || !(base2 || extra1)),
          $sformatf("edge %0d: base and tail2 lines disagree, %s", edges, lines()));
    if (stable_edges >= SETTING_CYCLES)
      check(base2 === (osc_on & band) && extra1 === (osc_on & ~band & (c2 | c3)),
            $sformatf("edge %0d: decode %0d edges after the last setting change, %s", edges,
                      stable_edges, lines()));

    // the hold restarts on the edge where osc_on rises or a base line moves
    restarted = osc_on && (!was_on || base2 !== was_base2 || extra1 !== was_extra1);
    if (restarted) begin
      restarts++;
      restart_edge = edges;
      hold_edges   = 0;
    end else if (hold_edges < BYPASS_CYCLES) begin
      hold_edges++;
    end
    expected_bypass = !osc_on || hold_edges < BYPASS_CYCLES;
    check(bypass === expected_bypass,
          $sformatf("edge %0d: bypass %b, expected %b %0d edges after the hold began, %s",
                    edges, bypass, expected_bypass, hold_edges, lines()));

    was_on     = osc_on;
    was_base2  = base2;
    was_extra1 = extra1;

    if (vectors != 0 && stable_edges >= SETTING_CYCLES)
      $fdisplay(vectors, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", band, c2, c3, osc_on,
                tailcode, base1, base2, extra1, code1, code2, bypass, bypass_n);
  endtask

  always @(band, c2, c3) begin
    setting_changed = $realtime;
    stable_edges = 0;
  end

  // a setting change on the edge itself does not count that edge
  always @(posedge clk) begin
    edges++;
    if ($realtime > setting_changed) stable_edges++;
    #(SETTLE_TIME);
    if (checking) check_lines();
  end

  // the bypass closes no later than a base line moves
  always @(posedge bypass) bypass_closed = $realtime;

  always begin : base_line_watch
    realtime moved;
    @(base2, extra1);
    moved = $realtime;
    #1ps;
    if (checking)
      check(bypass === 1'b1 && bypass_closed <= moved,
            $sformatf("base line moved at %0t with the bypass open, %s", moved, lines()));
  end

  always @(osc_on, tailcode, done, shortfall, base1, base2, extra1, code1, code2, bypass, bypass_n)
    output_changes++;

  task automatic wait_cycles(input int cycles);
    repeat (cycles) next_cycle();
  endtask

  task automatic settle_setting(input logic [2:0] setting);
    {band, c2, c3} = setting;
    wait_cycles(SETTING_CYCLES);
  endtask

  task automatic expect_lines(input string when);
    check(base1 === osc_on && base2 === (osc_on & band) &&
              extra1 === (osc_on & ~band & (c2 | c3)) &&
              code1 === (osc_on ? tailcode : 4'd0) &&
              code2 === ((osc_on & band) ? tailcode : 4'd0) && bypass_n === ~bypass,
          $sformatf("%s: %s", when, lines()));
  endtask

  task automatic expect_bypass(input logic closed, input string when);
    check(bypass === closed && bypass_n === ~closed,
          $sformatf("%s: bypass %b bypass_n %b, expected bypass %b", when, bypass, bypass_n,
                    closed));
  endtask

  // own cases
  task automatic hold_count();
    int moved;

    table_name = "hold count";
    en = 1'b0;
    settle_setting(3'b100);
    expect_bypass(1'b1, "idle");

    en = 1'b1;
    next_cycle();
    check(osc_on === 1'b1, $sformatf("osc_on %b on the first edge", osc_on));
    expect_bypass(1'b1, "edge osc_on rose");
    for (int edge_index = 1; edge_index <= BYPASS_CYCLES + 2; edge_index++) begin
      next_cycle();
      expect_bypass(edge_index < BYPASS_CYCLES,
                    $sformatf("edge %0d after osc_on rose", edge_index));
    end
    drop_enable("hold count");

    // a band change in mid-hold holds for 16 edges from the base line's move
    en = 1'b1;
    wait_cycles(6);
    band = 1'b0;
    moved = 0;
    for (int edge_index = 1; edge_index <= SETTING_CYCLES + BYPASS_CYCLES + 2; edge_index++)
    begin
      next_cycle();
      if (moved == 0 && base2 === 1'b0) moved = edge_index;
      expect_bypass(moved == 0 || edge_index - moved < BYPASS_CYCLES,
                    $sformatf("edge %0d after band fell in mid-hold", edge_index));
    end
    check(moved == SETTING_CYCLES,
          $sformatf("base2 fell %0d edges after band, expected %0d", moved, SETTING_CYCLES));
    drop_enable("band change in mid-hold");
  endtask

  task automatic decode_every_setting();
    for (int setting = 0; setting < 8; setting++) begin
      table_name = $sformatf("decode band %0d c2 %0d c3 %0d", setting >> 2, (setting >> 1) & 1,
                             setting & 1);
      en = 1'b0;
      settle_setting(3'(setting));
      expect_lines("idle");
      expect_bypass(1'b1, "idle");
      check(base2 === 1'b0 && extra1 === 1'b0 && code1 === 4'd0 && code2 === 4'd0,
            $sformatf("idle lines not off: %s", lines()));

      run_search("decode");
      expect_lines("after done");
      expect_bypass(1'b1, "after done, within the hold");
      wait_cycles(BYPASS_CYCLES);
      expect_lines("after the hold");
      expect_bypass(1'b0, "after the hold");
      drop_enable("decode");
      expect_lines("after en fell");
    end
  endtask

  // hold restarts after a setting change, counted once its hold is over
  task automatic expect_restart(input string what, input bit restart);
    int restarts_before;

    restarts_before = restarts;
    wait_cycles(SETTING_CYCLES + BYPASS_CYCLES + 2);
    check(restarts - restarts_before == int'(restart),
          $sformatf("%s: %0d hold restarts, expected %0d, %s", what, restarts - restarts_before,
                    restart, lines()));
    expect_lines(what);
    expect_bypass(1'b0, {what, ", once the hold is over"});
  endtask

  task automatic setting_changes();
    int restarts_before;

    for (int setting = 0; setting < 4; setting++) begin
      table_name = $sformatf("changes from band %0d c3 %0d", setting >> 1, setting & 1);
      en = 1'b0;
      settle_setting({1'(setting >> 1), 1'b0, 1'(setting)});
      en = 1'b1;
      wait_cycles(SETTING_CYCLES + BYPASS_CYCLES + 2);

      // capcode 3 to 4 and back
      c2 = 1'b1;
      expect_restart("c2 rose", !band && !c3);
      c2 = 1'b0;
      expect_restart("c2 fell", !band && !c3);

      band = ~band;
      expect_restart("band changed", 1'b1);
      band = ~band;
      expect_restart("band changed back", 1'b1);

      {band, c2} = {~band, 1'b1};
      expect_restart("band and c2 changed together", 1'b1);
      drop_enable("setting changes");
    end

    // a change three cycles ahead of en is in place on the first edge
    table_name = "band changed three cycles before en";
    for (int setting = 0; setting < 2; setting++) begin
      en = 1'b0;
      settle_setting({1'(setting), 2'b01});
      band = ~band;
      wait_cycles(SETTING_CYCLES);
      restarts_before = restarts;
      run_search("band changed three cycles before en");
      expect_lines("after done");
      check(restarts - restarts_before == 1,
            $sformatf("%0d hold restarts during the search, expected 1",
                      restarts - restarts_before));
      drop_enable("band changed three cycles before en");
    end
  endtask

  // toggle band or c2 at steps of 0.1 ns around a rising edge
  task automatic sweep_phase(input string signal);
    int target;
    int restarts_before;
    int latency;
    realtime offset;

    table_name = {"phase of a ", signal, " change"};
    en = 1'b0;
    settle_setting(signal == "band" ? 3'b101 : 3'b000);
    en = 1'b1;
    wait_cycles(SETTING_CYCLES + BYPASS_CYCLES + 2);

    for (int step = -10; step <= 10; step++) begin
      offset = step * 0.1ns;
      @(posedge clk);
      #1ns;
      target = edges + 1;
      restarts_before = restarts;
      #(CLOCK_PERIOD - 1ns + offset);
      if (signal == "band") band = ~band;
      else c2 = ~c2;

      wait_cycles(SETTING_CYCLES + BYPASS_CYCLES + 2);
      latency = restart_edge - target;
      check(restarts - restarts_before == 1,
            $sformatf("offset %.1f ns: %0d hold restarts, expected 1", offset,
                      restarts - restarts_before));
      check(step < 0 ? latency == 2 : step > 0 ? latency == 3 : (latency == 2 || latency == 3),
            $sformatf("offset %.1f ns: base line moved %0d edges after the change", offset,
                      latency));
      expect_lines($sformatf("offset %.1f ns", offset));
    end
    drop_enable({"phase of a ", signal, " change"});
  endtask

  // clock stopped at low level for STOP_TIME, 7 edges after osc_on rose
  task automatic stop_clock(input bit change_band);
    localparam int HELD_EDGES = 7;
    int changes;
    int remaining;
    logic [17:0] held;

    table_name = change_band ? "clock stopped, band changed" : "clock stopped";
    en = 1'b0;
    settle_setting(3'b100);
    en = 1'b1;
    wait_cycles(HELD_EDGES + 1);
    expect_bypass(1'b1, "before the stop");

    clock_running = 1'b0;
    held = line_values();
    changes = output_changes;
    for (int sample = 1; sample <= 20; sample++) begin
      #(STOP_TIME / 20);
      if (change_band && sample == 10) band = 1'b0;
      check(line_values() === held && bypass === 1'b1,
            $sformatf("%0t into the stop: %s", sample * STOP_TIME / 20, lines()));
    end
    check(output_changes == changes,
          $sformatf("%0d output changes while the clock stood", output_changes - changes));
    clock_running = 1'b1;

    // the bypass opens on the 16th edge after osc_on rose or base2 moved
    remaining = change_band ? SETTING_CYCLES + BYPASS_CYCLES : BYPASS_CYCLES - HELD_EDGES;
    for (int edge_index = 1; edge_index <= remaining + 2; edge_index++) begin
      @(posedge clk);
      @(negedge clk);
      expect_bypass(edge_index < remaining,
                    $sformatf("edge %0d after the clock restarted", edge_index));
      if (change_band)
        check(base2 === (edge_index < SETTING_CYCLES),
              $sformatf("edge %0d after the clock restarted: base2 %b", edge_index, base2));
    end
    drop_enable(table_name);
  endtask

  task automatic run_cases();
    hold_count();
    decode_every_setting();
    setting_changes();
    sweep_phase("band");
    sweep_phase("c2");
    stop_clock(1'b0);
    stop_clock(1'b1);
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

    if ($value$plusargs("vectors=%s", path)) begin
      vectors = $fopen(path, "w");
      if (vectors == 0) $fatal(1, "cannot open vector file %s", path);
      $fdisplay(vectors,
                "# band c2 c3 osc_on tailcode base1 base2 extra1 code1 code2 bypass bypass_n");
    end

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

    run_cases();
    if (vectors != 0) $fclose(vectors);

    $display("tables = %0d", table_count);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
