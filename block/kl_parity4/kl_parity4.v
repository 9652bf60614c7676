// kl_parity4: dual-rail parity of four input pairs (a_i, a_in), written as cell instances of kataloop_sg13g2 so
// that the block uses every logic cell of the library.  Hand-instantiated: synthesis keeps the library's
// cells as they are, and the dual-rail instances carry keep besides.  Row ends, taps, decaps and fillers
// are added by the flow.
//   a0 pair: each rail through a kl_buf_1;  a1 pair: each rail inverted by a kl_inv_1 and the two
//   swapped (the pair is unchanged);  x01, x23, xo: the parity tree of kl_dxor2_1;  xk: a kl_dxor2_1
//   with a constant valid 0 pair (kl_tielo, kl_tiehi), which passes (z, zn) through;
//   p = kl_inv_4(kl_inv_2(zk)) = zk,  pn = kl_buf_4(kl_buf_2(zkn)) = zkn.
// So p is the parity of a0..a3 for valid pairs, and (p, pn) is a valid pair.
module kl_parity4 (a0, a0n, a1, a1n, a2, a2n, a3, a3n, p, pn);
  input a0, a0n, a1, a1n, a2, a2n, a3, a3n;
  output p, pn;
  wire a0b, a0nb, a1i, a1ni, z01, z01n, z23, z23n, z, zn, lo, hi, zk, zkn, t, u;
  kl_buf_1 b0 (.A(a0), .X(a0b));
  kl_buf_1 b0n (.A(a0n), .X(a0nb));
  kl_inv_1 i1 (.A(a1n), .Y(a1i));
  kl_inv_1 i1n (.A(a1), .Y(a1ni));
  (* keep *) kl_dxor2_1 x01 (.A(a0b), .AN(a0nb), .B(a1i), .BN(a1ni), .Z(z01), .ZN(z01n));
  (* keep *) kl_dxor2_1 x23 (.A(a2), .AN(a2n), .B(a3), .BN(a3n), .Z(z23), .ZN(z23n));
  (* keep *) kl_dxor2_1 xo (.A(z01), .AN(z01n), .B(z23), .BN(z23n), .Z(z), .ZN(zn));
  kl_tielo tlo (.LO(lo));
  kl_tiehi thi (.HI(hi));
  (* keep *) kl_dxor2_1 xk (.A(lo), .AN(hi), .B(z), .BN(zn), .Z(zk), .ZN(zkn));
  kl_inv_2 ip2 (.A(zk), .Y(t));
  kl_inv_4 ip (.A(t), .Y(p));
  kl_buf_2 bn2 (.A(zkn), .X(u));
  kl_buf_4 bn (.A(u), .X(pn));
endmodule
