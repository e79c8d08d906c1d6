// Function check of every model in lib/evlas_d7t.v (tests/test_views.py, Icarus Verilog).
`timescale 1ns / 1ps
module views_tb;
  reg a;
  wire y_inv1, y_inv2, x_buf2, x_buf4, hi, lo;
  integer errors = 0, i;
  evlas__inv_1 u_inv1 (.A(a), .Y(y_inv1));
  evlas__inv_2 u_inv2 (.A(a), .Y(y_inv2));
  evlas__buf_2 u_buf2 (.A(a), .X(x_buf2));
  evlas__buf_4 u_buf4 (.A(a), .X(x_buf4));
  evlas__tie u_tie (.HI(hi), .LO(lo));
  evlas__tap_2 u_tap ();
  evlas__fill_1 u_f1 ();
  evlas__fill_2 u_f2 ();
  evlas__fill_4 u_f4 ();
  evlas__decap_3 u_dc ();
  task check(input [8*16-1:0] name, input got, input want);
    if (got !== want) begin
      $display("FAIL %0s: A=%b got %b want %b", name, a, got, want);
      errors = errors + 1;
    end
  endtask
  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      a = i[0];
      #5;  // longer than every path delay
      check("inv_1", y_inv1, ~a);
      check("inv_2", y_inv2, ~a);
      check("buf_2", x_buf2, a);
      check("buf_4", x_buf4, a);
      check("tie HI", hi, 1'b1);
      check("tie LO", lo, 1'b0);
    end
    // the path delay is there: 10 ps after an input edge the inverter has not switched yet
    a = 0; #5; a = 1; #0.01;
    check("inv_1 delay", y_inv1, 1'b1);
    #5;
    check("inv_1 after", y_inv1, 1'b0);
    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
