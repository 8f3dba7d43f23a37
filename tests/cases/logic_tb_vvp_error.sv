// icarus 13 compiles a case on a string but fails it at run time, and vvp still exits with 0
module benlift_seq_tb;
  string corner = "tt";
  initial begin
    case (corner)
      "tt": ;
      default: ;
    endcase
    $display("fails = 0");
    $finish;
  end
endmodule
