// Icarus reset test of ctrl: every output must be known from reset onwards
`timescale 1ns / 1ps

module reset_tb;

  logic       refi = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       q = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'h01;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic [2:0] band;
  logic [3:0] n;
  logic       preset;
  logic       en;
  logic       pd;
  logic       pdph;
  logic       refon;

  ctrl dut (.*);

  // 100 MHz reference, divided clock 3 % slow
  always #5 refi = ~refi;
  always #5.15 fb = ~fb;

  // one write of 0x01 to MONITOR after reset, so that the gated monitor runs too
  logic monitor_armed = 1'b0;
  logic monitor_written = 1'b0;

  always @(negedge refi) begin
    q         <= ~q;
    reg_addr  <= reg_addr == 4'd7 ? 4'd0 : reg_addr + 1'b1;
    reg_write <= monitor_armed && !monitor_written && reg_addr == 4'd5;
    if (reg_write) monitor_written <= 1'b1;
  end

  logic [20:0] outputs;
  logic [20:0] unknown;

  assign outputs = {reg_rdata, lock, band, n, preset, en, pd, pdph, refon};

  initial unknown = '0;

  // Reset is asserted with both clocks stopped, so only the asynchronous
  // reset can clear the state before checking starts.
  initial begin
    #2 rst_n = 1'b0;
    #1;
    forever begin
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;
      #0.5;
    end
  end

  initial begin
    force refi = 1'b0;
    force fb = 1'b0;
    #20;
    release refi;
    release fb;
    #33 rst_n = 1'b1;
    #200 monitor_armed = 1'b1;

    // past the end of the first monitor window after the enable
    #10800;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
