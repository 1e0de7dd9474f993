// reset test bench with a syntax error, for the compile failure test
module reset_tb;
  logic refi = 1'b0
endmodule
