// kl_parity4 mapped onto the kit's sg13g2_stdcell: the same block as kl_parity4.v, cell for cell
// (kl_buf_N -> sg13g2_buf_N, kl_inv_N -> sg13g2_inv_N, kl_tiehi/kl_tielo -> sg13g2_tiehi/sg13g2_tielo),
// each kl_dxor2_1 replaced by sg13g2_a22oi_1 + sg13g2_inv_1 per rail (Z = A&BN | AN&B, ZN = A&B | AN&BN).
// Used to prove the flow machinery on the kit's own library and for the side-by-side figures.
module kl_parity4 (a0, a0n, a1, a1n, a2, a2n, a3, a3n, p, pn);
  input a0, a0n, a1, a1n, a2, a2n, a3, a3n;
  output p, pn;
  wire a0b, a0nb, a1i, a1ni, z01, z01n, z23, z23n, z, zn, lo, hi, zk, zkn, t, u;
  sg13g2_buf_1 b0 (.A(a0), .X(a0b));
  sg13g2_buf_1 b0n (.A(a0n), .X(a0nb));
  sg13g2_inv_1 i1 (.A(a1n), .Y(a1i));
  sg13g2_inv_1 i1n (.A(a1), .Y(a1ni));
  wire x01_t, x01_tn;
  sg13g2_a22oi_1 x01_az (.A1(a0b), .A2(a1ni), .B1(a0nb), .B2(a1i), .Y(x01_t));
  sg13g2_inv_1 x01_iz (.A(x01_t), .Y(z01));
  sg13g2_a22oi_1 x01_azn (.A1(a0b), .A2(a1i), .B1(a0nb), .B2(a1ni), .Y(x01_tn));
  sg13g2_inv_1 x01_izn (.A(x01_tn), .Y(z01n));
  wire x23_t, x23_tn;
  sg13g2_a22oi_1 x23_az (.A1(a2), .A2(a3n), .B1(a2n), .B2(a3), .Y(x23_t));
  sg13g2_inv_1 x23_iz (.A(x23_t), .Y(z23));
  sg13g2_a22oi_1 x23_azn (.A1(a2), .A2(a3), .B1(a2n), .B2(a3n), .Y(x23_tn));
  sg13g2_inv_1 x23_izn (.A(x23_tn), .Y(z23n));
  wire xo_t, xo_tn;
  sg13g2_a22oi_1 xo_az (.A1(z01), .A2(z23n), .B1(z01n), .B2(z23), .Y(xo_t));
  sg13g2_inv_1 xo_iz (.A(xo_t), .Y(z));
  sg13g2_a22oi_1 xo_azn (.A1(z01), .A2(z23), .B1(z01n), .B2(z23n), .Y(xo_tn));
  sg13g2_inv_1 xo_izn (.A(xo_tn), .Y(zn));
  sg13g2_tielo tlo (.L_LO(lo));
  sg13g2_tiehi thi (.L_HI(hi));
  wire xk_t, xk_tn;
  sg13g2_a22oi_1 xk_az (.A1(lo), .A2(zn), .B1(hi), .B2(z), .Y(xk_t));
  sg13g2_inv_1 xk_iz (.A(xk_t), .Y(zk));
  sg13g2_a22oi_1 xk_azn (.A1(lo), .A2(z), .B1(hi), .B2(zn), .Y(xk_tn));
  sg13g2_inv_1 xk_izn (.A(xk_tn), .Y(zkn));
  sg13g2_inv_2 ip2 (.A(zk), .Y(t));
  sg13g2_inv_4 ip (.A(t), .Y(p));
  sg13g2_buf_2 bn2 (.A(zkn), .X(u));
  sg13g2_buf_4 bn (.A(u), .X(pn));
endmodule
