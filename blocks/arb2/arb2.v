// arb2: a two-client arbiter for a shared resource, built around the MUTEX, with
// four-phase handshakes on both client channels (r1/a1, r2/a2) and on the resource
// channel (ro/ai). Structural; cells from verilog/zicel_hv.v and lef/zicel_hv.lef.
//
//   x_i = ASYMR(r_i, k_i)    MUTEX request: rises with r_i, falls once r_i and k_i are low,
//                            so the grant is held until the resource has returned to zero
//   G1, G2 = MUTEX(x1, x2)   the grants (mutually exclusive; metastability filtered)
//   g_i = AND2(G_i, r_i)     the granted request: falls with r_i (the resource's return to zero
//                            starts while the grant is still held)
//   ro  = OR2(g1, g2)        the resource request (BUF_2 to the port)
//   k_i = C(g_i, ai)         the resource served client i (C2_CSU_INV): rises with ai, falls
//                            when g_i and ai are low
//   a_i = ASYMR(k_i, G_i)    the client's acknowledge: rises with k_i, falls only after the
//                            grant has fallen, so a client cannot request again before the
//                            MUTEX is free for the other (fair alternation, BUF_2 to the port)
// Every C-element's reset is its inputs at 0: with r1 = r2 = ai = 0 the block settles to all
// zeros (k_i, then x_i, G_i, a_i), so no reset pin. TAP and FILL_* come from the flow.
module arb2 (
    input  r1,       // client 1 request
    input  r2,       // client 2 request
    input  ai,       // resource acknowledge
    output a1,       // client 1 acknowledge
    output a2,       // client 2 acknowledge
    output ro        // resource request
);
    wire x1, x2;         // MUTEX requests
    wire gr1, gr2;       // grants
    wire g1, g2;         // granted requests
    wire k1, k2;         // served
    wire ro_i, a1_i, a2_i;

    C2_ASYMR_INV hx1 (.A(r1), .B(k1), .Q(x1));
    C2_ASYMR_INV hx2 (.A(r2), .B(k2), .Q(x2));
    MUTEX        mx  (.R1(x1), .R2(x2), .G1(gr1), .G2(gr2));
    AND2         ag1 (.A(gr1), .B(r1), .X(g1));
    AND2         ag2 (.A(gr2), .B(r2), .X(g2));
    OR2          orq (.A(g1), .B(g2), .X(ro_i));
    C2_CSU_INV   ck1 (.A(g1), .B(ai), .Q(k1));
    C2_CSU_INV   ck2 (.A(g2), .B(ai), .Q(k2));
    C2_ASYMR_INV ha1 (.A(k1), .B(gr1), .Q(a1_i));
    C2_ASYMR_INV ha2 (.A(k2), .B(gr2), .Q(a2_i));

    BUF_2 u_ro (.A(ro_i), .X(ro));
    BUF_2 u_a1 (.A(a1_i), .X(a1));
    BUF_2 u_a2 (.A(a2_i), .X(a2));
endmodule
