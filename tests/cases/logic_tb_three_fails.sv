module benlift_seq_tb;
  initial begin
    $display("fails = 3");
    $finish;
  end
endmodule
