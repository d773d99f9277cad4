// A 3-stage Muller ring (C2_CMA_INV + INV_1) with an enable C-element, for
// `zicel sta` (zicel/characterise/): stage i has A = previous stage's Q and
// B = the inverted Q of the next stage; the enable C-element (C2_CSU_INV)
// gates the ring's feedback into stage 0. muller_ring.sdc cuts every loop.
module muller_ring (en, out);
  input en;
  output out;
  wire q0, q1, q2, q2g, nq0, nq1, nq2;
  C2_CSU_INV cen (.A(q2), .B(en), .Q(q2g));
  C2_CMA_INV c0 (.A(q2g), .B(nq1), .Q(q0));
  C2_CMA_INV c1 (.A(q0), .B(nq2), .Q(q1));
  C2_CMA_INV c2 (.A(q1), .B(nq0), .Q(q2));
  INV_1 u0 (.A(q0), .Y(nq0));
  INV_1 u1 (.A(q1), .Y(nq1));
  INV_1 u2 (.A(q2), .Y(nq2));
  BUF_2 ob (.A(q0), .X(out));
endmodule
