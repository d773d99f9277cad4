// muller8: an eight-stage four-phase Muller pipeline (control only) that
// uses every cell of the zicel_hv library.  Structural; cells from
// verilog/zicel_hv.v (models) and lef/zicel_hv.lef (abstracts).
//
//   req_in --[ASYM gate, go]--> r1 --> s1 (fork) ==> branch a: s2a s3a s4a ==> s5 (join, C3) --> s6 s7 s8 --> req_out
//                                                 \=> branch b: s2b s3b s4b =/
//
// Every stage k is a C-element  c_k = C(request from stage k-1, ack_k)  with
//   ack_k = RSTN(A = !c_{k+1}, B = !c_{k+1}, RN = rstn)
// i.e. the acknowledge of the next stage, inverted (INV cell), through a
// reset gate: C2_RSTN_INV with both inputs on one net is a buffer forced low
// while rstn = 0.  During reset (rstn = 0, req_in = 0) every stage sees both
// inputs low, so the pipeline clears to the empty state stage by stage from
// the left; a Muller pipeline's empty state holds every stage (inputs 0, 1),
// so EVERY stage needs such a gate -- one reset cell per acknowledge.
// The fork's acknowledge is the C-element join of both branches' inverted
// outputs, in the reset cell itself: ack_1 = RSTN(!c2a, !c2b, rstn).
// The join stage s5 is the three-input C-element: C3(c4a, c4b, ack_5).
// The entry gate C2_ASYM_INV(A = req_in, B = go): a token enters only while
// go = 1 (Q rises on req_in & go), and the return to zero is never blocked
// (Q falls on !req_in alone), so a stalled handshake always completes.
// Acknowledge inverters: INV_1, INV_2 on the join's acknowledge (c5),
// INV_4 on the external acknowledge ack_in.  Buffers: BUF_4 drives the reset
// net (10 loads across the block), BUF_2 the two outputs.  Tie cells drive
// the constant outputs tie_hi / tie_lo.  TAP and FILL_* come from the flow.
//
// One C-element variant per stage: to extend or swap, change the cell name
// on the stage's line (pins A = request, B = acknowledge, Q = stage output).
module muller8 (
    input  rstn,     // active-low reset: clears every stage (hold req_in low)
    input  req_in,   // left channel request
    input  go,       // entry gate: 0 stalls new tokens
    input  ack_in,   // right channel acknowledge
    output ack_out,  // left channel acknowledge (= stage 1)
    output req_out,  // right channel request (= stage 8)
    output tie_hi,   // constant 1
    output tie_lo    // constant 0
);
    wire rst_b;                          // buffered reset
    wire r1;                             // gated request into stage 1
    wire c1, c2a, c3a, c4a, c2b, c3b, c4b, c5, c6, c7, c8;   // stage outputs
    wire n2a, n2b, n3a, n3b, n4a, n4b, n5, n6, n7, n8, n9;   // inverted acknowledges
    wire a1, a2a, a3a, a2b, a3b, a4, a5, a6, a7, a8;         // gated acknowledges

    BUF_4       u_rstbuf (.A(rstn), .X(rst_b));
    C2_ASYM_INV u_gate   (.A(req_in), .B(go), .Q(r1));

    // stages: cell            inst    request     acknowledge  output
    C2_CMA_STD  s1   (.A(r1),  .B(a1),  .Q(c1));            // fork
    C2_CMA_INV  s2a  (.A(c1),  .B(a2a), .Q(c2a));
    C2_CSU_STD  s3a  (.A(c2a), .B(a3a), .Q(c3a));
    C2_CSU_INV  s4a  (.A(c3a), .B(a4),  .Q(c4a));
    C2_CVB_STD  s2b  (.A(c1),  .B(a2b), .Q(c2b));
    C2_CVB_INV  s3b  (.A(c2b), .B(a3b), .Q(c3b));
    C2_CMO_STD  s4b  (.A(c3b), .B(a4),  .Q(c4b));
    C3_CSU_INV  s5   (.A(c4a), .B(c4b), .C(a5), .Q(c5));   // join
    C2_CMO_INV  s6   (.A(c5),  .B(a6),  .Q(c6));
    C2_CMA_2XW  s7   (.A(c6),  .B(a7),  .Q(c7));
    C2_CSU_2XW  s8   (.A(c7),  .B(a8),  .Q(c8));

    // acknowledge path: inverter, then the reset gate
    INV_1 i2a (.A(c2a), .Y(n2a));
    INV_1 i2b (.A(c2b), .Y(n2b));
    INV_1 i3a (.A(c3a), .Y(n3a));
    INV_1 i3b (.A(c3b), .Y(n3b));
    INV_1 i4a (.A(c4a), .Y(n4a));
    INV_1 i4b (.A(c4b), .Y(n4b));
    INV_2 i5  (.A(c5),  .Y(n5));
    INV_1 i6  (.A(c6),  .Y(n6));
    INV_1 i7  (.A(c7),  .Y(n7));
    INV_1 i8  (.A(c8),  .Y(n8));
    INV_4 i9  (.A(ack_in), .Y(n9));

    C2_RSTN_INV g1  (.A(n2a), .B(n2b), .RN(rst_b), .Q(a1));   // fork join of acknowledges
    C2_RSTN_INV g2a (.A(n3a), .B(n3a), .RN(rst_b), .Q(a2a));
    C2_RSTN_INV g3a (.A(n4a), .B(n4a), .RN(rst_b), .Q(a3a));
    C2_RSTN_INV g2b (.A(n3b), .B(n3b), .RN(rst_b), .Q(a2b));
    C2_RSTN_INV g3b (.A(n4b), .B(n4b), .RN(rst_b), .Q(a3b));
    C2_RSTN_INV g4  (.A(n5),  .B(n5),  .RN(rst_b), .Q(a4));    // to both branches
    C2_RSTN_INV g5  (.A(n6),  .B(n6),  .RN(rst_b), .Q(a5));
    C2_RSTN_INV g6  (.A(n7),  .B(n7),  .RN(rst_b), .Q(a6));
    C2_RSTN_INV g7  (.A(n8),  .B(n8),  .RN(rst_b), .Q(a7));
    C2_RSTN_INV g8  (.A(n9),  .B(n9),  .RN(rst_b), .Q(a8));

    // channel ends and constants
    BUF_2  u_ackbuf (.A(c1), .X(ack_out));
    BUF_2  u_reqbuf (.A(c8), .X(req_out));
    TIEHI  u_hi (.H(tie_hi));
    TIELO  u_lo (.L(tie_lo));
endmodule
