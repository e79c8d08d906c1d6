// A path through every evlas cell with timing arcs (inv_1 -> inv_2 -> buf_2 -> buf_4), with
// the tie, tap, fill and decap cells instantiated beside it: read by OpenSTA in
// tests/test_views.py with each Liberty corner.
module views_chain (a, y, hi, lo);
  input a;
  output y, hi, lo;
  wire n1, n2, n3;
  evlas__inv_1 u1 (.A(a), .Y(n1));
  evlas__inv_2 u2 (.A(n1), .Y(n2));
  evlas__buf_2 u3 (.A(n2), .X(n3));
  evlas__buf_4 u4 (.A(n3), .X(y));
  evlas__tie u5 (.HI(hi), .LO(lo));
  evlas__tap_2 u6 ();
  evlas__fill_1 u7 ();
  evlas__fill_2 u8 ();
  evlas__fill_4 u9 ();
  evlas__decap_3 u10 ();
endmodule
