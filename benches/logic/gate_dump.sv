// VCD of the nets of the routed ctrl netlist, for the power estimate
module gate_dump;

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path))
      $fatal(1, "gate_dump needs +vcd=<file>");
    $dumpfile(path);
    $dumpvars(1, ctrl);
  end

endmodule
