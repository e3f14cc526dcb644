// Written for tests/test_kept.py: a mapped netlist of three cells
module probe (in0, out0);
  input in0;
  output out0;
  huft__inv_1 first (.A(in0), .Y(mid));
  huft__inv_2 second (.A(mid), .Y(out0));
  huft__decap_4 spare ();
endmodule
