`timescale 1ns / 1ps

module benlift_seq_tb;

  localparam int SettleEdges = 8;
  localparam int HoldEdges = 8;
  localparam int BlankEdges = 4;
  localparam int RunLength = 8;
  localparam int EnEdge = SettleEdges + 2;
  localparam int JudgedFrom = EnEdge + BlankEdges + 1;
  localparam int MaxEdges = 400;

  typedef enum int {
    EnTiming,
    ReadyTiming,
    ReadyAfterSkip,
    KnownAnswer,
    OutputsInReset,
    OutputsBetweenEdges,
    Stimulus,
    NumChecks
  } check_t;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic rst_n = 1'b1;
  logic clko;
  logic lpump;
  logic model_lpump;
  logic en;
  logic ready;

  // lpump from the pump model, or from a pattern of the testbench
  logic direct = 1'b0;
  logic direct_lpump = 1'b1;
  logic pattern[MaxEdges + 4];

  assign clko = clk & ~pd;
  assign lpump = direct ? direct_lpump : model_lpump;

  always #25 clk = ~clk;

  pump_model pump (
      .clk  (clko),
      .pd   (pd),
      .en   (en),
      .lpump(model_lpump)
  );

  benlift_seq dut (
      .clk  (clko),
      .rst_n(rst_n),
      .lpump(lpump),
      .en   (en),
      .ready(ready)
  );

  // reference of the intended sequence, one step a rising edge of the clock after the reset release
  int edge_count;
  logic samples[MaxEdges + 4];
  int hold_start;
  int run;
  int restarts;
  int ready_edge;
  logic expect_en;
  logic expect_ready;

  // what the sequencer did
  int en_edge;
  int ready_edge_seen;
  int skip_starts[4];
  int skip_count;

  // random patterns from a fixed seed
  integer seed = 11;

  string scenario;
  int errors[NumChecks];
  int scenarios;
  int failed;

  function automatic string check_name(check_t check);
    case (check)
      EnTiming: return "en timing";
      ReadyTiming: return "ready timing";
      ReadyAfterSkip: return "ready 11 edges after lpump falls";
      KnownAnswer: return "known ready edge";
      OutputsInReset: return "outputs in reset";
      OutputsBetweenEdges: return "outputs between edges";
      Stimulus: return "stimulus";
      default: return "unknown check";
    endcase
  endfunction

  function automatic void fail(check_t check, string message);
    if (errors[check] == 0) $display("FAIL %s: %s: %s", scenario, check_name(check), message);
    errors[check]++;
  endfunction

  function automatic string phase();
    if (edge_count < EnEdge) return "settle";
    if (ready_edge != 0) return "done";
    if (edge_count < JudgedFrom - 1) return "blank";
    if (hold_start != 0) return "hold";
    return "pump";
  endfunction

  function automatic void clear_reference();
    edge_count = 0;
    hold_start = 0;
    run = 0;
    restarts = 0;
    ready_edge = 0;
    expect_en = 1'b0;
    expect_ready = 1'b0;
    en_edge = 0;
    ready_edge_seen = 0;
    skip_count = 0;
  endfunction

  // the synchroniser shows at each edge the lpump sampled two edges before
  function automatic void advance(logic sample);
    logic seen;

    edge_count++;
    samples[edge_count] = sample;
    seen = edge_count > 2 ? samples[edge_count-2] : 1'b1;
    if (!sample && samples[edge_count-1] && edge_count >= JudgedFrom - 2 && ready_edge == 0 && skip_count < 4)
      skip_starts[skip_count++] = edge_count;

    if (ready_edge == 0 && edge_count >= JudgedFrom) begin
      if (hold_start == 0) begin
        if (!seen) begin
          hold_start = edge_count;
          run = 0;
        end
      end else begin
        run = seen ? run + 1 : 0;
        if (run == RunLength) begin
          hold_start = 0;
          restarts++;
        end else if (edge_count - hold_start == HoldEdges) ready_edge = edge_count;
      end
    end

    expect_en = edge_count >= EnEdge;
    expect_ready = ready_edge != 0;
  endfunction

  // outputs just after each edge
  always @(posedge clko)
    if (rst_n) begin
      if (edge_count >= MaxEdges) $fatal(1, "%s ran past %0d edges", scenario, MaxEdges);
      advance(lpump);
      #1;
      if (en !== expect_en) fail(EnTiming, $sformatf("en %b after edge %0d, expected %b", en, edge_count, expect_en));
      if (ready !== expect_ready)
        fail(ReadyTiming, $sformatf("ready %b after edge %0d, expected %b", ready, edge_count, expect_ready));
      if (en === 1'b1 && en_edge == 0) en_edge = edge_count;
      if (ready === 1'b1 && ready_edge_seen == 0) ready_edge_seen = edge_count;
    end

  // outputs low all through reset, the clock running or stopped
  always @(clk) begin
    #1;
    if (!rst_n && (en !== 1'b0 || ready !== 1'b0))
      fail(OutputsInReset, $sformatf("en %b ready %b at %0t in reset", en, ready, $realtime));
  end

  // outputs move only at a rising edge of the clock, and fall only in reset
  realtime last_edge;
  always @(posedge clko) last_edge = $realtime;

  always @(en or ready)
    if (rst_n === 1'b1) begin
      if ($realtime != last_edge)
        fail(OutputsBetweenEdges, $sformatf("en %b ready %b changed at %0t, last edge at %0t", en, ready, $realtime, last_edge));
      if (en !== 1'b1 && en_edge != 0) fail(OutputsBetweenEdges, $sformatf("en fell at %0t out of reset", $realtime));
      if (ready !== 1'b1 && ready_edge_seen != 0)
        fail(OutputsBetweenEdges, $sformatf("ready fell at %0t out of reset", $realtime));
    end

  always @(negedge clk) if (direct) direct_lpump = pattern[edge_count+3];

  // scenario frame

  function automatic void begin_scenario(string name);
    scenario = name;
    foreach (errors[check]) errors[check] = 0;
    scenarios++;
  endfunction

  function automatic void end_scenario();
    foreach (errors[check]) if (errors[check] > 0) failed++;
  endfunction

  task automatic power_down();
    pd = 1'b1;
    rst_n = 1'b0;
  endtask

  // PD falls between edges, and rst_n follows three cycles later as lgate releases it
  task automatic power_up();
    @(negedge clk);
    #5;
    clear_reference();
    pd = 1'b0;
    #150;
    rst_n = 1'b1;
  endtask

  task automatic run_edges(int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic run_to_ready(int after);
    while (ready_edge == 0 && edge_count < MaxEdges - after - 1) @(posedge clk);
    if (ready_edge == 0) fail(Stimulus, $sformatf("no ready expected within %0d edges", edge_count));
    run_edges(after);
  endtask

  task automatic set_corner(string corner);
    if (corner == "ss_cold") begin
      pump.ceiling = 3.376;
      pump.droop = 0.40e-3;
    end else if (corner == "ff_hot") begin
      pump.ceiling = 3.656;
      pump.droop = 0.46e-3;
    end else begin
      pump.ceiling = 3.52;
      pump.droop = 0.43e-3;
    end
  endtask

  // READY at the 11th edge after LPUMP falls for the given skip, LPUMP being low at the next edge
  task automatic check_ready_after_skip(int skip);
    if (skip_count <= skip) fail(Stimulus, $sformatf("lpump fell %0d times", skip_count));
    else if (ready_edge_seen != skip_starts[skip] + 10)
      fail(ReadyAfterSkip, $sformatf("ready after edge %0d, lpump low from edge %0d", ready_edge_seen, skip_starts[skip]));
  endtask

  task automatic check_en_edge();
    if (en_edge != EnEdge) fail(EnTiming, $sformatf("en rose after edge %0d, expected %0d", en_edge, EnEdge));
  endtask

  // wake-up on the pump model, from a full discharge

  task automatic wake(string corner);
    begin_scenario({"wake at ", corner});
    direct = 1'b0;
    set_corner(corner);
    power_down();
    #1200;
    power_up();
    run_to_ready(10);
    check_en_edge();
    check_ready_after_skip(0);
    if (restarts != 0) fail(Stimulus, "the count restarted");
    end_scenario();
  endtask

  // PD from regulation for 300 ns, with VBOOST still near its level at the release
  task automatic short_power_down();
    begin_scenario("300 ns PD from regulation");
    direct = 1'b0;
    set_corner("tt");
    run_edges(40);
    power_down();
    #300;
    power_up();
    run_to_ready(10);
    check_en_edge();
    check_ready_after_skip(0);
    if (pump.vboost < 3.0) fail(Stimulus, $sformatf("VBOOST %.3f V at READY", pump.vboost));
    end_scenario();
  endtask

  // one false skip while the fine pair still climbs to the trip, so the pump keeps firing through the count
  task automatic false_skip();
    begin_scenario("false skip restarts the count");
    direct = 1'b0;
    set_corner("ss_cold");
    power_down();
    #1200;
    power_up();
    wait (en === 1'b1);
    wait (pump.coarse === 1'b0);
    @(posedge clk);
    pump.false_skip = 1'b1;
    run_to_ready(10);
    check_en_edge();
    if (restarts != 1) fail(Stimulus, $sformatf("%0d restarts", restarts));
    check_ready_after_skip(1);
    end_scenario();
  endtask

  // PD at a given state, with the clock high or low, then a full wake-up from that reset
  task automatic pd_in(string state, int offset);
    int edges_in_state;

    if (offset < 25) begin_scenario({"PD in ", state, ", clock high"});
    else begin_scenario({"PD in ", state, ", clock low"});
    direct = 1'b0;
    set_corner("ss_cold");
    power_down();
    #1200;
    power_up();
    edges_in_state = 0;
    while (edges_in_state < 3 && edge_count < MaxEdges / 2) begin
      @(posedge clk);
      #2;
      if (phase() == state) edges_in_state++;
    end
    if (edges_in_state < 3) fail(Stimulus, $sformatf("state %s not reached", state));
    #(offset - 2);
    power_down();
    #1;
    if (en !== 1'b0 || ready !== 1'b0) fail(OutputsInReset, $sformatf("en %b ready %b 1 ns after PD", en, ready));
    #300;
    power_up();
    run_to_ready(4);
    check_en_edge();
    check_ready_after_skip(0);
    end_scenario();
  endtask

  // lpump patterns given as the edges at which the synchroniser shows a skip

  task automatic directed(string name, int low_a, int high_a, int low_b, int high_b, int known_ready);
    begin_scenario(name);
    foreach (pattern[at])
      pattern[at] = !((at >= low_a && at <= high_a) || (at >= low_b && at <= high_b));
    direct = 1'b1;
    power_down();
    #300;
    power_up();
    run_edges(60);
    if (ready_edge_seen != known_ready)
      fail(KnownAnswer, $sformatf("ready after edge %0d, expected %0d", ready_edge_seen, known_ready));
    end_scenario();
  endtask

  // runs of fired and skipped decisions of random length, then PD at a random instant between edges
  task automatic random_pattern(int index);
    int at;
    int length;
    logic level;
    int offset;

    begin_scenario($sformatf("random pattern %0d", index));
    at = 0;
    level = 1'b1;
    while (at <= MaxEdges + 3) begin
      length = level ? 1 + {$random(seed)} % 12 : 1 + {$random(seed)} % 3;
      repeat (length)
        if (at <= MaxEdges + 3) begin
          pattern[at] = level;
          at++;
        end
      level = ~level;
    end
    direct = 1'b1;
    power_down();
    #300;
    power_up();
    run_edges(20 + {$random(seed)} % 60);
    offset = 3 + {$random(seed)} % 20;
    if ({$random(seed)} % 2) offset += 25;
    #(offset - 2);
    power_down();
    #1;
    if (en !== 1'b0 || ready !== 1'b0) fail(OutputsInReset, $sformatf("en %b ready %b 1 ns after PD", en, ready));
    end_scenario();
  endtask

  initial begin
    clear_reference();
    #1 power_down();

    wake("tt");
    wake("ss_cold");
    wake("ff_hot");
    short_power_down();
    false_skip();

    pd_in("settle", 10);
    pd_in("settle", 35);
    pd_in("blank", 10);
    pd_in("blank", 35);
    pd_in("pump", 10);
    pd_in("pump", 35);
    pd_in("hold", 10);
    pd_in("hold", 35);
    pd_in("done", 10);
    pd_in("done", 35);

    directed("skip at once", 0, MaxEdges, -1, -1, 23);
    directed("skip inside blanking ignored", 11, 14, 30, 31, 38);
    directed("run of k restarts the count", 15, 15, 24, 25, 32);
    directed("run of k-1 does not restart", 15, 15, 23, 23, 23);
    directed("pumping without a skip", -1, -1, -1, -1, 0);
    directed("fired forever after one skip", 15, 15, -1, -1, 0);

    for (int index = 0; index < 100; index++) random_pattern(index);

    power_down();
    #100;
    $display("%0d scenarios, %0d failed checks", scenarios, failed);
    $display("fails = %0d", failed);
    $finish;
  end

endmodule
