// fifo8: an eight-stage bundled-data FIFO of 4-bit words. Structural; cells from
// verilog/zicel_hv.v (models) and lef/zicel_hv.lef (abstracts).
//
// Control: a four-phase Muller pipeline, one C-element with reset per stage,
//   c_k = C(r_k, n_{k+1}),   n_k = NOT c_k,   (c_0 = req_in, n_9 = NOT ack_in)
// cleared to the empty state (every c_k = 0) while rstn = 0 (C2_RSTN_INV: RN = 0 forces Q = 0).
// Data: stage k latches its 4-bit word in four LATCHes (D = the word of stage k-1,
// EN = n_k): transparent while the stage is empty, closed when c_k rises (the
// token is taken), open again when c_k falls (the next stage holds the token).
// Bundling: the request into stage k is delayed,
//   r_k = AND2(c_{k-1}, DLY2(c_{k-1})),
// rising after the matched delay (DLY2 A->X + AND2 B->X), falling at once (AND2
// A->X): the word must be through the open latch before its enable falls, i.e.
// matched delay >= LATCH D->Q + setup (checked by STA at tt / ss / ff: reports/block.md;
// the C-element and the enable inverter after it are margin on top).
// The enable n_k (INV_2) drives four latch enables and the acknowledge of stage k-1.
// The input stage's request goes through two DLY2: its first DLY2 sees the port's edge (0.2 ns
// in fifo8.sdc), sharper than a C-element's, and one DLY2 left 3 ps of margin at tt (a BUF_2
// in front made the edge sharper still and the check failed); DLY4 (3.7 ns at tt) would triple
// the input handshake.
// Outputs through BUF_2 (ack_out = c_1, req_out = c_8, dout = stage 8's word);
// BUF_4 drives the reset net (8 loads); INV_1 inverts ack_in. TAP and FILL_* come
// from the flow. The sender keeps din stable from req_in+ to ack_out+ (bundled data).
module fifo8 (
    input  rstn,     // active-low reset: clears every stage (hold req_in low)
    input  req_in,   // left channel request (data bundled with it)
    input  din0, din1, din2, din3,
    input  ack_in,   // right channel acknowledge
    output ack_out,  // left channel acknowledge (= stage 1)
    output req_out,  // right channel request (= stage 8)
    output dout0, dout1, dout2, dout3
);
    wire rst_b, nack, d0;
    wire c1, c2, c3, c4, c5, c6, c7, c8;   // stage outputs
    wire n1, n2, n3, n4, n5, n6, n7, n8;   // latch enables = acknowledges (NOT c_k)
    wire d1, d2, d3, d4, d5, d6, d7, d8;   // delayed requests
    wire r1, r2, r3, r4, r5, r6, r7, r8;   // requests into the stages
    wire q1_0, q1_1, q1_2, q1_3;
    wire q2_0, q2_1, q2_2, q2_3;
    wire q3_0, q3_1, q3_2, q3_3;
    wire q4_0, q4_1, q4_2, q4_3;
    wire q5_0, q5_1, q5_2, q5_3;
    wire q6_0, q6_1, q6_2, q6_3;
    wire q7_0, q7_1, q7_2, q7_3;
    wire q8_0, q8_1, q8_2, q8_3;

    BUF_4  u_rstbuf (.A(rstn), .X(rst_b));
    INV_1  u_nack   (.A(ack_in), .Y(nack));

    // stage 1
    DLY2        dly1 (.A(req_in), .X(d0));
    DLY2        dly1b (.A(d0), .X(d1));     // the input stage: two DLY2 (see the header)
    AND2        and1 (.A(req_in), .B(d1), .X(r1));
    C2_RSTN_INV s1   (.A(r1), .B(n2), .RN(rst_b), .Q(c1));
    INV_2       en1  (.A(c1), .Y(n1));
    LATCH       l1_0 (.D(din0), .EN(n1), .Q(q1_0));
    LATCH       l1_1 (.D(din1), .EN(n1), .Q(q1_1));
    LATCH       l1_2 (.D(din2), .EN(n1), .Q(q1_2));
    LATCH       l1_3 (.D(din3), .EN(n1), .Q(q1_3));

    // stage 2
    DLY2        dly2 (.A(c1), .X(d2));
    AND2        and2 (.A(c1), .B(d2), .X(r2));
    C2_RSTN_INV s2   (.A(r2), .B(n3), .RN(rst_b), .Q(c2));
    INV_2       en2  (.A(c2), .Y(n2));
    LATCH       l2_0 (.D(q1_0), .EN(n2), .Q(q2_0));
    LATCH       l2_1 (.D(q1_1), .EN(n2), .Q(q2_1));
    LATCH       l2_2 (.D(q1_2), .EN(n2), .Q(q2_2));
    LATCH       l2_3 (.D(q1_3), .EN(n2), .Q(q2_3));

    // stage 3
    DLY2        dly3 (.A(c2), .X(d3));
    AND2        and3 (.A(c2), .B(d3), .X(r3));
    C2_RSTN_INV s3   (.A(r3), .B(n4), .RN(rst_b), .Q(c3));
    INV_2       en3  (.A(c3), .Y(n3));
    LATCH       l3_0 (.D(q2_0), .EN(n3), .Q(q3_0));
    LATCH       l3_1 (.D(q2_1), .EN(n3), .Q(q3_1));
    LATCH       l3_2 (.D(q2_2), .EN(n3), .Q(q3_2));
    LATCH       l3_3 (.D(q2_3), .EN(n3), .Q(q3_3));

    // stage 4
    DLY2        dly4 (.A(c3), .X(d4));
    AND2        and4 (.A(c3), .B(d4), .X(r4));
    C2_RSTN_INV s4   (.A(r4), .B(n5), .RN(rst_b), .Q(c4));
    INV_2       en4  (.A(c4), .Y(n4));
    LATCH       l4_0 (.D(q3_0), .EN(n4), .Q(q4_0));
    LATCH       l4_1 (.D(q3_1), .EN(n4), .Q(q4_1));
    LATCH       l4_2 (.D(q3_2), .EN(n4), .Q(q4_2));
    LATCH       l4_3 (.D(q3_3), .EN(n4), .Q(q4_3));

    // stage 5
    DLY2        dly5 (.A(c4), .X(d5));
    AND2        and5 (.A(c4), .B(d5), .X(r5));
    C2_RSTN_INV s5   (.A(r5), .B(n6), .RN(rst_b), .Q(c5));
    INV_2       en5  (.A(c5), .Y(n5));
    LATCH       l5_0 (.D(q4_0), .EN(n5), .Q(q5_0));
    LATCH       l5_1 (.D(q4_1), .EN(n5), .Q(q5_1));
    LATCH       l5_2 (.D(q4_2), .EN(n5), .Q(q5_2));
    LATCH       l5_3 (.D(q4_3), .EN(n5), .Q(q5_3));

    // stage 6
    DLY2        dly6 (.A(c5), .X(d6));
    AND2        and6 (.A(c5), .B(d6), .X(r6));
    C2_RSTN_INV s6   (.A(r6), .B(n7), .RN(rst_b), .Q(c6));
    INV_2       en6  (.A(c6), .Y(n6));
    LATCH       l6_0 (.D(q5_0), .EN(n6), .Q(q6_0));
    LATCH       l6_1 (.D(q5_1), .EN(n6), .Q(q6_1));
    LATCH       l6_2 (.D(q5_2), .EN(n6), .Q(q6_2));
    LATCH       l6_3 (.D(q5_3), .EN(n6), .Q(q6_3));

    // stage 7
    DLY2        dly7 (.A(c6), .X(d7));
    AND2        and7 (.A(c6), .B(d7), .X(r7));
    C2_RSTN_INV s7   (.A(r7), .B(n8), .RN(rst_b), .Q(c7));
    INV_2       en7  (.A(c7), .Y(n7));
    LATCH       l7_0 (.D(q6_0), .EN(n7), .Q(q7_0));
    LATCH       l7_1 (.D(q6_1), .EN(n7), .Q(q7_1));
    LATCH       l7_2 (.D(q6_2), .EN(n7), .Q(q7_2));
    LATCH       l7_3 (.D(q6_3), .EN(n7), .Q(q7_3));

    // stage 8
    DLY2        dly8 (.A(c7), .X(d8));
    AND2        and8 (.A(c7), .B(d8), .X(r8));
    C2_RSTN_INV s8   (.A(r8), .B(nack), .RN(rst_b), .Q(c8));
    INV_2       en8  (.A(c8), .Y(n8));
    LATCH       l8_0 (.D(q7_0), .EN(n8), .Q(q8_0));
    LATCH       l8_1 (.D(q7_1), .EN(n8), .Q(q8_1));
    LATCH       l8_2 (.D(q7_2), .EN(n8), .Q(q8_2));
    LATCH       l8_3 (.D(q7_3), .EN(n8), .Q(q8_3));

    // channel ends
    BUF_2  u_ackbuf (.A(c1), .X(ack_out));
    BUF_2  u_reqbuf (.A(c8), .X(req_out));
    BUF_2  u_dout0  (.A(q8_0), .X(dout0));
    BUF_2  u_dout1  (.A(q8_1), .X(dout1));
    BUF_2  u_dout2  (.A(q8_2), .X(dout2));
    BUF_2  u_dout3  (.A(q8_3), .X(dout3));
endmodule
