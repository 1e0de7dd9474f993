// Icarus test of the divided-edge counter: one step per fb edge, one bit a
// step, and a valid count again within two edges of a flipped bit
`timescale 1ns / 1ps

module gray_tb;

  logic fb = 1'b0;
  logic rst_n = 1'b1;

  // Only the divided-edge count is checked, so the reference and the
  // register port are held still and the outputs are left open.
  ctrl dut (.refi(1'b0), .fb, .rst_n, .q(1'b0), .reg_addr(4'd1), .reg_wdata(8'h00),
            .reg_write(1'b0), .reg_rdata(), .lock(), .band(), .n(), .preset(), .en(), .pd(), .pdph(),
            .refon());

  function automatic int changed_bits(input logic [5:0] a, input logic [5:0] b);
    int total = 0;
    for (int i = 0; i < 6; i++)
      total += int'(a[i] != b[i]);
    return total;
  endfunction

  function automatic int to_count(input logic [5:0] gray);
    logic [5:0] value;
    value[5] = gray[5];
    for (int i = 4; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return int'(value);
  endfunction

  int         steps = 0;
  int         bad_steps = 0;
  int         wide_steps = 0;
  int         upset_at = -1;
  logic [5:0] last;

  // A bit of the count is flipped at three points, each after the counter
  // has run long enough to settle again.
  task automatic upset(input int bit_index);
    @(negedge fb);
    #1;
    if (bit_index == 0) dut.gray_low = ~dut.gray_low;
    else if (bit_index == 6) dut.high_parity = ~dut.high_parity;
    else dut.gray_high[bit_index] = ~dut.gray_high[bit_index];
    upset_at = steps;
    last = dut.fb_gray;
  endtask

  // The count settles within 4 ns of each rising fb edge
  always @(posedge fb) begin
    #4;
    if (rst_n) begin
      if (upset_at < 0 || steps > upset_at + 2) begin
        if (changed_bits(dut.fb_gray, last) != 1) wide_steps++;
        if ((to_count(dut.fb_gray) - to_count(last) + 64) % 64 != 1) bad_steps++;
      end
      last = dut.fb_gray;
      steps++;
    end
  end

  always #5 fb = ~fb;

  initial begin
    #0.3 rst_n = 1'b0;
    last = '0;
    #3 rst_n = 1'b1;
    repeat (150) @(posedge fb);
    upset(0);
    repeat (150) @(posedge fb);
    upset(3);
    repeat (150) @(posedge fb);
    upset(6);
    repeat (150) @(posedge fb);
    $display("steps = %0d", steps);
    $display("bad_steps = %0d", bad_steps);
    $display("wide_steps = %0d", wide_steps);
    $finish;
  end

endmodule
