`timescale 1ns / 1ps

module benlift_seq_tb;

  localparam int EnEdge = 10;
  localparam int Edges = 60;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic lpump = 1'b1;
  logic en;
  logic ready;

  int edge_count;
  int passed;
  int failed;
  int x_outputs;

  benlift_seq dut (.*);

  always #25 clk = ~clk;

  always @(posedge clk) edge_count <= edge_count + 1;

  int first_low;
  int first_high;
  int second_low;
  int second_high;

  // lpump is driven two edges ahead of the edge where the synchroniser shows it
  function automatic logic lpump_seen(int at);
    return !((at >= first_low && at <= first_high) || (at >= second_low && at <= second_high));
  endfunction

  // icarus reports $isunknown of a concatenation as true on known values, so reduce with xor
  function automatic logic unknown_outputs();
    return (^{en, ready}) === 1'bx;
  endfunction

  task automatic scenario(string name, int low_a, int high_a, int low_b, int high_b, int ready_edge);
    int errors = 0;

    first_low = low_a;
    first_high = high_a;
    second_low = low_b;
    second_high = high_b;

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    if (unknown_outputs()) x_outputs++;
    if (en !== 1'b0 || ready !== 1'b0) errors++;

    rst_n = 1'b1;
    edge_count = 0;
    lpump = lpump_seen(2);
    repeat (Edges) begin
      @(posedge clk);
      #1;
      if (en !== (edge_count >= EnEdge)) errors++;
      if (ready !== (ready_edge > 0 && edge_count >= ready_edge)) errors++;
      @(negedge clk) lpump = lpump_seen(edge_count + 3);
    end

    // asynchronous reset between edges
    @(posedge clk);
    #10 rst_n = 1'b0;
    #1;
    if (en !== 1'b0 || ready !== 1'b0) errors++;

    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d wrong samples", name, errors);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    if (unknown_outputs()) begin
      x_outputs++;
      failed++;
      $display("FAIL outputs unknown in reset");
    end else passed++;

    scenario("skip at once", 0, Edges, -1, -1, 23);
    scenario("skip inside blanking ignored", 11, 14, 30, 31, 38);
    scenario("run of k restarts the count", 15, 15, 24, 25, 32);
    scenario("run of k-1 does not restart", 15, 15, 23, 23, 23);
    scenario("pumping without a skip", -1, -1, -1, -1, 0);
    scenario("fired forever after one skip", 15, 15, -1, -1, 0);

    $display("fails = %0d", failed);
    $display("x_outputs = %0d", x_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1);
    $finish;
  end

endmodule
