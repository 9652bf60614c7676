// kl_mul8: an 8 x 8 unsigned multiplier, written as RTL (no cell of any library named), for
// OpenROAD-flow-scripts to synthesise onto kataloop_sg13g2 and onto the kit's sg13g2_stdcell alike: the
// arithmetic block (some 1200 cells after the flow's synthesis) that routes at 65 % with every cell of the
// library allowed.
// p is the 16-bit product of a and b; id is a constant (the block's revision), which synthesis maps onto
// the library's tie cells.
module kl_mul8 (
  input  [7:0]  a,
  input  [7:0]  b,
  output [15:0] p,
  output [3:0]  id
);
  assign p = a * b;
  assign id = 4'b0101;
endmodule
