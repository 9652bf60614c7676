// kl_mag16: a 16-bit unsigned magnitude comparator, written as RTL (no cell of any library named), for
// OpenROAD-flow-scripts to synthesise onto kataloop_sg13g2 and onto the kit's sg13g2_stdcell alike.
// gt, eq and lt compare a with b; id is a constant (the block's revision), which synthesis maps onto
// the library's tie cells.
module kl_mag16 (
  input  [15:0] a,
  input  [15:0] b,
  output        gt,
  output        eq,
  output        lt,
  output [3:0]  id
);
  assign gt = a > b;
  assign lt = a < b;
  assign eq = a == b;
  assign id = 4'b1010;
endmodule
