// Written for tests/test_antenna.py: a netlist with one diode of its own
module probe (far_in, in0, out0);
  input far_in;
  input in0;
  output out0;
  huft__inv_1 far_inv (.A(far_in), .Y(far_y));
  huft__diode_2 mix0_diode_2 (.DIODE(far_y));
  huft__inv_2 mix0_inv_2 (.A(in0), .Y(out0));
endmodule
