// arb2_tb: the arbiter with the library's Verilog models (verilog/zicel_hv.v). Two
// four-phase clients and a four-phase resource:
//   1. idle inputs settle every node to 0 (no x left): the block needs no reset;
//   2. NSIM rounds in which both clients raise their requests in the same time step;
//   3. NRND rounds with random gaps and random critical sections on every side;
//   4. exclusive: a client is acknowledged only while the MUTEX grants ITS request
//      (dut.mx.G1 for x1 = client 1's), never both clients at once, never both grants;
//      the resource serves one granted client per handshake; every request is served;
//      idle at the end.
// Prints "PASS arb2 ..." or "FAIL ..." lines; exit via $finish.
`timescale 1ns/10ps
module arb2_tb;
    parameter NSIM = 8;
    parameter NRND = 40;
    parameter SEED = 11;
    reg r1 = 0, r2 = 0, ai = 0;
    wire a1, a2, ro;
    integer errors = 0, served1 = 0, served2 = 0, handshakes = 0, seed, k;
    reg go = 0;
    reg done1 = 0, done2 = 0;

    arb2 dut (.r1(r1), .r2(r2), .ai(ai), .a1(a1), .a2(a2), .ro(ro));

    task fail(input [8*80-1:0] what); begin
        $display("FAIL %0s at %0t", what, $time); errors = errors + 1;
    end endtask

    // exclusivity, checked at every change
    always @(a1 or a2 or dut.mx.G1 or dut.mx.G2) begin
        if (a1 === 1'b1 && a2 === 1'b1) fail("exclusive: both clients acknowledged");
        if (dut.mx.G1 === 1'b1 && dut.mx.G2 === 1'b1) fail("exclusive: both grants high");
    end
    always @(posedge a1) if (dut.mx.G1 !== 1'b1) fail("exclusive: client 1 acknowledged without the grant of its request");
    always @(posedge a2) if (dut.mx.G2 !== 1'b1) fail("exclusive: client 2 acknowledged without the grant of its request");

    // resource: one four-phase handshake per request, served for exactly one granted client
    always begin
        wait (ro === 1'b1);
        if ((dut.mx.G1 & r1) === (dut.mx.G2 & r2)) fail("resource: request without exactly one granted client");
        #($unsigned($random(seed)) % 4) ai = 1;
        wait (ro === 1'b0);
        #($unsigned($random(seed)) % 4) ai = 0;
        handshakes = handshakes + 1;
    end

    // client i: NSIM synchronised rounds (request at the go edge), then NRND random ones
    task automatic client(input integer i);
        integer n, t; begin
        for (n = 0; n < NSIM + NRND; n = n + 1) begin
            if (n < NSIM) @(posedge go);
            else #($unsigned($random(seed)) % 6);
            if (i == 1) r1 = 1; else r2 = 1;
            t = 0;
            while ((i == 1 ? a1 : a2) !== 1'b1 && t < 2000) begin #1; t = t + 1; end
            if (t >= 2000) begin fail("client not served"); n = NSIM + NRND; end
            else begin
                if (i == 1) served1 = served1 + 1; else served2 = served2 + 1;
                #($unsigned($random(seed)) % 5);
                if (i == 1) r1 = 0; else r2 = 0;
                wait ((i == 1 ? a1 : a2) === 1'b0);
            end
        end
        if (i == 1) done1 = 1; else done2 = 1;
    end endtask

    initial client(1);
    initial client(2);
    initial begin
        seed = SEED;
        #10;
        if ({a1, a2, ro, dut.x1, dut.x2, dut.gr1, dut.gr2, dut.k1, dut.k2} !== 9'b0) fail("idle: a node is not 0");
        for (k = 0; k < NSIM; k = k + 1) begin     // both requests in one time step
            go = 1; #1 go = 0;
            wait (r1 === 1'b0 && r2 === 1'b0 && a1 === 1'b0 && a2 === 1'b0 && ro === 1'b0 && ai === 1'b0);
            #5;
        end
        wait (done1 && done2);
        #20;
        if (served1 !== NSIM + NRND || served2 !== NSIM + NRND) fail("a client was not served every time");
        if (handshakes !== served1 + served2) fail("resource handshakes differ from the clients' services");
        if ({a1, a2, ro, dut.gr1, dut.gr2} !== 5'b0) fail("not idle at the end");
        if (errors == 0)
            $display("PASS arb2 served=%0d+%0d (%0d rounds with simultaneous requests) resource handshakes=%0d every grant exclusive, idle at end",
                     served1, served2, NSIM, handshakes);
        $finish;
    end
    initial begin #200000; $display("FAIL timeout"); $finish; end
endmodule
