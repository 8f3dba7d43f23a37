`timescale 1ns / 1ps

module benlift_seq_reset_tb;

  localparam int EnEdge = 10;
  localparam int SkipEdge = 20;
  localparam int LastEdge = 40;

  // inputs and flip-flops start unknown
  logic clk;
  logic rst_n;
  logic lpump;
  wire en;
  wire ready;

  int checks;
  int x_outputs;

  benlift_seq dut (
      .clk  (clk),
      .rst_n(rst_n),
      .lpump(lpump),
      .en   (en),
      .ready(ready)
  );

  function automatic void check(string when);
    checks++;
    if (en !== 1'b0 && en !== 1'b1) begin
      x_outputs++;
      $display("en %b %s", en, when);
    end
    if (ready !== 1'b0 && ready !== 1'b1) begin
      x_outputs++;
      $display("ready %b %s", ready, when);
    end
  endfunction

  task automatic clock_edge(string phase);
    #24 clk = 1'b1;
    #1 check({"after the rising edge, ", phase});
    #24 clk = 1'b0;
    #1 check({"after the falling edge, ", phase});
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #10 check("in reset, clock and lpump unknown");

    clk = 1'b0;
    #10 check("in reset, clock low, lpump unknown");

    lpump = 1'b1;
    repeat (3) clock_edge("in reset");

    // release between edges
    #10 rst_n = 1'b1;
    #1 check("after the release");

    for (int count = 1; count <= LastEdge; count++) begin
      if (count == SkipEdge) lpump = 1'b0;
      if (count < EnEdge) clock_edge($sformatf("edge %0d, before en can rise", count));
      else clock_edge($sformatf("edge %0d", count));
    end

    if (ready !== 1'b1) $display("ready %b after %0d edges, the wake-up did not finish", ready, LastEdge);
    $display("%0d checks of two outputs", checks);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
