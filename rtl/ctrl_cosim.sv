// ctrl with one input and one output vector for ngspice's d_cosim
module ctrl_cosim (
  input  logic [3:0] din,
  output logic [12:0] dout
);

  logic       lock;
  logic       en;
  logic       preset;
  logic       pd;
  logic       pdph;
  logic       refon;
  logic [2:0] band;
  logic [3:0] n;
  logic [7:0] reg_rdata;

  ctrl core (
    .refi      (din[2]),
    .fb        (din[1]),
    .rst_n     (din[3]),
    .q         (din[0]),
    .reg_addr  (4'd0),
    .reg_wdata (8'd0),
    .reg_write (1'b0),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .band      (band),
    .n         (n),
    .preset    (preset),
    .en        (en),
    .pd        (pd),
    .pdph      (pdph),
    .refon     (refon)
  );

  assign dout = {lock, en, preset, pd, pdph, refon, band, n};

  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] unused_rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  assign unused_rdata = reg_rdata;

endmodule
