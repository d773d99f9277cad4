// muller8_tb: token test of the muller8 netlist with the library's Verilog
// models (verilog/zicel_hv.v).  Four-phase environments on both channels:
//   1. reset clears every stage (no x left), ties read 1 / 0;
//   2. go = 0 holds a token out of the pipeline; go = 1 lets it in;
//   3. with the receiver stalled the sender fills the pipeline (capacity);
//   4. the receiver drains it; NTOK tokens in total leave in order;
//   5. every stage (both branches) passed every token (rose NTOK times),
//      and the block is back to idle: every stage 0, req_out = ack_out = 0.
// Prints "PASS muller8 ..." or "FAIL ..." lines; exit via $finish.
`timescale 1ns/10ps
module muller8_tb;
    parameter NTOK = 12;
    reg rstn = 0, req_in = 0, go = 1, ack_in = 0;
    wire ack_out, req_out, tie_hi, tie_lo;
    integer errors = 0, sent = 0, recvd = 0, capacity = 0, k;
    reg recv_enable = 0;

    muller8 dut (.rstn(rstn), .req_in(req_in), .go(go), .ack_in(ack_in),
                 .ack_out(ack_out), .req_out(req_out), .tie_hi(tie_hi), .tie_lo(tie_lo));

    wire [10:0] st = {dut.c8, dut.c7, dut.c6, dut.c5, dut.c4b, dut.c3b, dut.c2b,
                      dut.c4a, dut.c3a, dut.c2a, dut.c1};
    integer rises [0:10];
    genvar g;
    generate for (g = 0; g < 11; g = g + 1) begin : count
        initial rises[g] = 0;
        always @(posedge st[g]) if (rstn) rises[g] = rises[g] + 1;
    end endgenerate

    task fail(input [8*80-1:0] what); begin
        $display("FAIL %0s at %0t", what, $time); errors = errors + 1;
    end endtask

    // sender: one four-phase handshake; returns 0 if ack_out did not rise within `patience`
    task send(input integer patience, output ok);
        integer t; begin
        ok = 0;
        req_in = 1;
        for (t = 0; t < patience && ack_out !== 1'b1; t = t + 1) #1;
        if (ack_out === 1'b1) begin
            ok = 1;
            req_in = 0;
            wait (ack_out === 1'b0);
            sent = sent + 1;
            #2;
        end
    end endtask

    // receiver: acknowledges every request while enabled
    always begin
        wait (recv_enable && req_out === 1'b1);
        #3 ack_in = 1;
        wait (req_out === 1'b0);
        #3 ack_in = 0;
        recvd = recvd + 1;
    end

    reg ok;
    initial begin
        // 1. reset
        #20;
        if (st !== 11'b0) fail("reset: a stage is not 0");
        if (ack_out !== 1'b0 || req_out !== 1'b0) fail("reset: channel outputs not 0");
        if (tie_hi !== 1'b1 || tie_lo !== 1'b0) fail("tie cells");
        rstn = 1; #10;
        // 2. entry gate
        go = 0; req_in = 1; #50;
        if (ack_out !== 1'b0 || dut.r1 !== 1'b0) fail("go = 0 let a token in");
        go = 1; #1;
        send(100, ok);
        if (!ok) fail("go = 1: token did not enter");
        // 3. fill with the receiver stalled
        ok = 1;
        while (ok && sent < NTOK) send(200, ok);
        capacity = sent;
        if (req_out !== 1'b1) fail("full pipeline: req_out not 1");
        $display("INFO pipeline full after %0d tokens (receiver stalled), stages c1..c8 = %b", capacity, st);
        // 4. drain; send the rest
        recv_enable = 1;
        if (!ok) begin         // the pending handshake completes once tokens move
            wait (ack_out === 1'b1);
            req_in = 0;
            wait (ack_out === 1'b0);
            sent = sent + 1;
            #2;
        end
        while (sent < NTOK) begin
            send(1000, ok);
            if (!ok) begin fail("sender stuck while draining"); sent = NTOK; end
        end
        for (k = 0; k < 5000 && recvd < sent; k = k + 1) #1;
        #20;
        // 5. checks
        if (recvd !== sent) fail("tokens lost or duplicated");
        for (k = 0; k < 11; k = k + 1)
            if (rises[k] !== sent) begin
                $display("FAIL stage %0d rose %0d times for %0d tokens", k, rises[k], sent); errors = errors + 1;
            end
        if (st !== 11'b0 || req_out !== 1'b0 || ack_out !== 1'b0 || ack_in !== 1'b0) fail("not idle at the end");
        if (errors == 0)
            $display("PASS muller8 tokens=%0d received=%0d capacity=%0d every stage passed every token, idle at end",
                     sent, recvd, capacity);
        $finish;
    end
    initial begin #200000; $display("FAIL timeout"); $finish; end
endmodule
