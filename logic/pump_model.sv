`timescale 1ns / 1ps

// behavioural stand-in for clkgen, the doubler, the reservoir and the comparator, as the sequencer sees them
module pump_model (
    input  logic clk,
    input  logic pd,
    input  logic en,
    output logic lpump
);

  // clkgen's LPUMP flip-flop, and the comparator
  localparam real LpumpDelay = 2.0;
  localparam real ComparatorDelay = 15.0;

  // ceiling at the corner, and the share of the remaining gap that one packet of each pair closes
  real ceiling = 3.52;
  real fine_share = 0.0625;
  real coarse_share = 0.075;

  // comparator trips on the final tap at tt, and the low tap as a fraction of it
  real rising_trip = 3.321;
  real falling_trip = 3.295;
  real low_tap = 0.952;

  // divider and bias load per half cycle
  real droop = 0.43e-3;

  // a single skipped decision at the next rising edge, as from a comparator glitch
  logic false_skip = 1'b0;

  real vboost = 0.0;
  logic pump = 1'b1;
  logic coarse = 1'b1;
  logic decision;
  logic en_vdda;
  logic preset;

  // EN through lsup
  assign #1 en_vdda = en;
  assign preset = pd | ~en_vdda;

  task automatic compare();
    real scale = coarse ? low_tap : 1.0;
    if (vboost > scale * rising_trip) pump = 1'b0;
    else if (vboost < scale * falling_trip) pump = 1'b1;
  endtask

  always @(posedge preset) begin
    coarse = 1'b1;
    lpump  = 1'b1;
  end

  // one decision at each clock edge, and one packet for each pair that runs. Coarse release and LPUMP take the
  // rising-edge decision only, and LPUMP is high at the edge whose skip ends coarse.
  always @(clk) begin
    decision = !preset && pump;
    if (clk && false_skip) begin
      decision  = 1'b0;
      false_skip = 1'b0;
    end

    vboost = vboost - droop;
    if (vboost < 0.0) vboost = 0.0;
    if (decision) begin
      vboost = vboost + fine_share * (ceiling - vboost);
      if (coarse) vboost = vboost + coarse_share * (ceiling - vboost);
    end

    if (clk && !preset) begin
      lpump <= #(LpumpDelay) decision | coarse;
      coarse = coarse & decision;
    end

    #(ComparatorDelay) compare();
  end

  // discharge switch, VBOOST to VSS in about 1 us
  always @(posedge pd)
    while (pd) begin
      #10;
      vboost = vboost > 0.033 ? vboost - 0.033 : 0.0;
      compare();
    end

endmodule
