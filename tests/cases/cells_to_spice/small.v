/* A small gate-level netlist in the form Yosys writes (written for the converter's tests). */
module small(a, b, q);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output q;
  wire q;
  wire _000_;
  wire _001_;
  sg13g2_nand2_1 _2_ (
    .B(b),
    .A(a[1]),
    .Y(_000_)
  );
  sg13g2_buf_2 _3_ (
    .A(_000_),
    .X(_001_)
  );
  assign q = _001_;
endmodule
