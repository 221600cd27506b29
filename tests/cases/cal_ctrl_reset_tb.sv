// cal_ctrl_reset_tb: a short Icarus run of cal_ctrl from power-up (findings O5, L3, C5).
//
// Not the controller's full self-checking bench (that is the logic row, still pending); this
// run checks the reset and power-down rules that the review asked for now:
//   1. from power-up with warm = 1 and nothing stored, no output is unknown once rst_n has been
//      low, and a cold search runs (a warm wake with nothing stored searches);
//   2. a 5 ns pd pulse at k = 7 stops that search at once (OFF outputs) and writes nothing;
//   3. the search after it finishes on the peak code and stores it;
//   4. a later warm wake applies the stored code without a search, within 0.46 us;
//   5. every change of b during a search comes while trk is low, a quarter cycle or more after
//      trk fell (C5);
//   6. trk is high from WAIT's start through slot 0's cycle 3: (N_WAIT + 4) cycles (L2).
// The analog is a behavioural stand-in: det(code) peaks at PEAK, held follows det while trk is
// high, and dec = det > held + margin at stb's rise. Prints "failures = N" and
// "unknown_outputs = N" and finishes.
`timescale 1ns / 1ps
module cal_ctrl_reset_tb;
    localparam int PEAK = 11;
    logic clk = 0, rst_n = 0, pd = 1, warm = 1;
    logic dec = 0;
    logic [3:0] b;
    logic stb, trk, done;
    int failures = 0, unknown = 0;

    cal_ctrl dut (.clk, .rst_n, .pd, .warm, .dec, .b, .stb, .trk, .done);

    always #10 clk = ~clk;                                  // 50 MHz

    // behavioural analog: det in mV, held tracks det while trk is high
    function automatic real det_of(logic [3:0] code);
        return 300.0 - 2.0 * (code - PEAK) * (code - PEAK);
    endfunction
    real held = 1800.0;                                     // starts high, as in power-down
    always @(b or trk) if (trk) held = det_of(b);
    always @(posedge stb) dec <= (det_of(b) > held + 1.0);

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // unknown outputs, checked on every clock edge from the first release of rst_n (one
    // $isunknown a signal: Icarus 13 reports a concatenation of known values as unknown)
    logic checking = 0;
    always @(posedge clk or negedge clk)
        if (checking && ($isunknown(b) || $isunknown(stb) || $isunknown(trk) || $isunknown(done))) begin
            unknown++;
            $display("UNKNOWN at %0t ps: b=%b stb=%b trk=%b done=%b", $time, b, stb, trk, done);
        end

    // C5: b may move only while trk is low, 5 ns or more after trk fell
    realtime trk_fell = 0;
    always @(negedge trk) trk_fell = $realtime;
    always @(b) if (checking && !pd && dut.state == dut.S_SEARCH)
        if (trk || ($realtime - trk_fell) < 5.0) fail("b changed with trk high or too soon");

    // L2: after each release into a search, the first track window lasts WAIT plus the whole
    // k = 0 slot (a warm wake onto a valid code has no search, and is not checked here)
    localparam int N_WAIT = 16;
    realtime trk_rose = 0;
    logic armed = 0;
    always @(negedge pd) armed = !(warm && dut.valid);
    always @(posedge trk) if (armed) trk_rose = $realtime;
    always @(negedge trk) if (armed && !pd) begin
        armed = 0;
        if ($realtime - trk_rose != (N_WAIT + 4) * 20.0)
            fail($sformatf("first track window %0.1f ns, not %0d", $realtime - trk_rose,
                           (N_WAIT + 4) * 20));
    end

    task automatic expect_off(string when);
        if (stb !== 0 || trk !== 0 || done !== 0 || b !== 4'b1111)
            fail({"outputs not OFF ", when});
    endtask

    realtime t_rel;
    initial begin
        // 1. power-up with warm = 1, nothing stored
        #25 rst_n = 1;
        checking = 1;
        expect_off("after reset");
        #40 pd = 0;
        t_rel = $realtime;
        // run into slot 7: release (2-3 edges) + WAIT 16 + 7 slots of 4 cycles, plus half a slot
        #((3 + 16 + 7 * 4 + 2) * 20);
        if (done) fail("a warm wake with nothing stored skipped the search");
        if (dut.state != dut.S_SEARCH || dut.k != 7) fail("not in slot 7 of a search");
        // 2. a 5 ns pd pulse at k = 7
        #3 pd = 1;
        #1 expect_off("during a 5 ns pd pulse");
        #4 pd = 0;
        if (dut.valid) fail("a cut search wrote the stored code");
        // 3. the next search runs to its end
        wait (done);
        #30;
        if (b !== PEAK) fail($sformatf("search ended on %0d, not %0d", b, PEAK));
        if (!dut.valid || dut.stored !== PEAK) fail("finished search did not store its code");
        // 4. a warm wake onto the stored code
        #50 pd = 1;
        #100 pd = 0;
        t_rel = $realtime;
        wait (done);
        #15;
        if (b !== PEAK) fail("warm wake did not apply the stored code");
        if ($realtime - t_rel > 460.0) fail("warm wake slower than 0.46 us");
        if (stb !== 0) fail("the warm wake strobed the comparator");
        #100;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #20000 $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
