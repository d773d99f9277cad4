// fifo8_tb: token test of the fifo8 netlist with the library's Verilog models
// (verilog/zicel_hv.v). Four-phase bundled-data environments on both channels:
//   1. reset clears every stage (no x left);
//   2. with the receiver stalled the sender fills the FIFO (capacity);
//   3. then both sides run with random gaps: NTOK random 4-bit words in total;
//   4. every word comes out in order and equal to the word sent; every stage passed
//      every token (rose NTOK times); the block is idle at the end.
// The sender sets din, waits, raises req_in; it may change din only after ack_out rose.
// Prints "PASS fifo8 ..." or "FAIL ..." lines; exit via $finish.
`timescale 1ns/10ps
module fifo8_tb;
    parameter NTOK = 64;
    parameter SEED = 7;
    reg rstn = 0, req_in = 0, ack_in = 0;
    reg [3:0] din = 4'd0;
    wire ack_out, req_out;
    wire [3:0] dout;
    reg [3:0] sent [0:NTOK-1];
    integer errors = 0, nsent = 0, nrecv = 0, capacity = 0, k, seed;
    reg recv_enable = 0;

    fifo8 dut (.rstn(rstn), .req_in(req_in), .din0(din[0]), .din1(din[1]), .din2(din[2]), .din3(din[3]),
               .ack_in(ack_in), .ack_out(ack_out), .req_out(req_out),
               .dout0(dout[0]), .dout1(dout[1]), .dout2(dout[2]), .dout3(dout[3]));

    wire [7:0] st = {dut.c8, dut.c7, dut.c6, dut.c5, dut.c4, dut.c3, dut.c2, dut.c1};
    integer rises [0:7];
    genvar g;
    generate for (g = 0; g < 8; g = g + 1) begin : count
        initial rises[g] = 0;
        always @(posedge st[g]) if (rstn) rises[g] = rises[g] + 1;
    end endgenerate

    task fail(input [8*80-1:0] what); begin
        $display("FAIL %0s at %0t", what, $time); errors = errors + 1;
    end endtask

    // sender: one four-phase handshake with a new random word; ok = 0 if ack_out did
    // not rise within `patience` (the word is then still pending: resend it)
    task send(input integer patience, output ok);
        integer t; begin
        ok = 0;
        req_in = 1;
        for (t = 0; t < patience && ack_out !== 1'b1; t = t + 1) #1;
        if (ack_out === 1'b1) begin
            ok = 1;
            sent[nsent] = din;
            nsent = nsent + 1;
            req_in = 0;
            wait (ack_out === 1'b0);
            #($unsigned($random(seed)) % 4);
            din = $random(seed);           // the next word, before the next request
            #1;
        end
    end endtask

    // receiver: takes the word at req_out+, checks it against the word sent in that place
    always begin
        wait (recv_enable && req_out === 1'b1);
        if (nrecv >= nsent || dout !== sent[nrecv]) begin
            $display("FAIL word %0d: received %b, sent %b", nrecv, dout, sent[nrecv]); errors = errors + 1;
        end
        nrecv = nrecv + 1;
        #($unsigned($random(seed)) % 5) ack_in = 1;
        wait (req_out === 1'b0);
        #($unsigned($random(seed)) % 5) ack_in = 0;
    end

    reg ok;
    initial begin
        seed = SEED;
        din = $random(seed);
        // 1. reset
        #20;
        if (st !== 8'b0) fail("reset: a stage is not 0");
        if (ack_out !== 1'b0 || req_out !== 1'b0) fail("reset: channel outputs not 0");
        rstn = 1; #10;
        // 2. fill with the receiver stalled
        ok = 1;
        while (ok && nsent < NTOK) send(200, ok);
        capacity = nsent;
        if (req_out !== 1'b1) fail("full FIFO: req_out not 1");
        $display("INFO FIFO full after %0d words (receiver stalled), stages c1..c8 = %b", capacity, st);
        // 3. drain and run; the pending handshake completes once words move
        recv_enable = 1;
        if (!ok) begin
            wait (ack_out === 1'b1);
            sent[nsent] = din; nsent = nsent + 1;
            req_in = 0;
            wait (ack_out === 1'b0);
            din = $random(seed);
            #2;
        end
        while (nsent < NTOK) begin
            send(1000, ok);
            if (!ok) begin fail("sender stuck while running"); nsent = NTOK; end
        end
        for (k = 0; k < 20000 && nrecv < nsent; k = k + 1) #1;
        #20;
        // 4. checks
        if (nrecv !== nsent) fail("words lost or duplicated");
        for (k = 0; k < 8; k = k + 1)
            if (rises[k] !== nsent) begin
                $display("FAIL stage %0d rose %0d times for %0d words", k + 1, rises[k], nsent); errors = errors + 1;
            end
        if (st !== 8'b0 || req_out !== 1'b0 || ack_out !== 1'b0 || ack_in !== 1'b0) fail("not idle at the end");
        if (errors == 0)
            $display("PASS fifo8 words=%0d received=%0d in order and equal capacity=%0d every stage passed every word, idle at end",
                     nsent, nrecv, capacity);
        $finish;
    end
    initial begin #400000; $display("FAIL timeout"); $finish; end
endmodule
