module benlift_seq #(
    parameter int N_SETTLE = 8,
    parameter int N_HOLD = 8,
    parameter int N_BLANK = 4,
    parameter int K = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic lpump,
    output logic en,
    output logic ready
);

  localparam int CountWidth = $clog2(N_SETTLE > N_HOLD ? N_SETTLE : N_HOLD);
  localparam int RunWidth = $clog2(K);

  // gray-coded so that en and ready decode glitch-free from single-bit steps
  localparam logic [1:0] Settle = 2'b00;
  localparam logic [1:0] Pump = 2'b01;
  localparam logic [1:0] Hold = 2'b11;
  localparam logic [1:0] Done = 2'b10;

  logic [1:0] reset_sync;
  logic core_rst_n;

  // the clock stops high once ready is set, so the sequencer draws nothing after wake-up; ready rises while clk
  // is high and falls only in reset, so the OR never makes a short pulse
  logic clock;

  assign clock = clk | ready;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  logic [1:0] lpump_sync;
  logic fired;

  always_ff @(posedge clock or negedge core_rst_n)
    if (!core_rst_n) lpump_sync <= 2'b00;
    else lpump_sync <= {lpump_sync[0], lpump};

  assign fired = lpump_sync[1];

  (* fsm_encoding = "none" *) logic [1:0] state;
  logic [CountWidth-1:0] count;
  logic [RunWidth-1:0] run;
  logic blanked;

  assign blanked = count < CountWidth'(N_BLANK);

  always_ff @(posedge clock or negedge core_rst_n)
    if (!core_rst_n) begin
      state <= Settle;
      count <= '0;
      run <= '0;
    end else begin
      case (state)
        Settle:
          if (count == CountWidth'(N_SETTLE - 1)) begin
            state <= Pump;
            count <= '0;
          end else count <= count + 1'b1;

        Pump:
          if (blanked) count <= count + 1'b1;
          else if (!fired) begin
            state <= Hold;
            count <= '0;
            run <= '0;
          end

        // a run of K fired decisions wins over the end of the count
        Hold:
          if (fired && run == RunWidth'(K - 1)) begin
            state <= Pump;
            count <= CountWidth'(N_BLANK);
          end else begin
            run <= fired ? run + 1'b1 : '0;
            if (count == CountWidth'(N_HOLD - 1)) state <= Done;
            else count <= count + 1'b1;
          end

        Done: ;
      endcase
    end

  assign en = state[0] | state[1];
  assign ready = state == Done;

endmodule
