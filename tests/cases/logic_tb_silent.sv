module benlift_seq_tb;
  initial $finish;
endmodule
