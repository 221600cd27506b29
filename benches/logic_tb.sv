// logic_tb: self-checking bench of cal_ctrl around a behavioural detector, hold and comparator.
//
// det (in uV) follows the bank code SETTLE after it moves, along a curve over the 16 codes that
// each case sets; held follows det while trk is high and steps up by the hold's margin when trk
// falls; dec = det > held + offset at stb's rise, kept until the next strobe as the StrongARM's
// SR latch keeps it. The offset is a small residual after a whole az window in the same wake, and
// the comparator's whole offset otherwise, which makes a search pick a wrong code on a flat curve
// or on equal peaks. Each failed check prints a line; the run ends with "checks = N" and
// "failures = N", or with $fatal if its simulated-time limit runs out.
`timescale 1ns / 1ps
module logic_tb;
    parameter int N_WAIT = 16;                  // the controller's WAIT, in cycles

    localparam realtime T = 20.0;               // 50 MHz; rising edges at 10 + 20 n ns
    localparam logic [3:0] B_OFF = 4'b1111;     // the controller's powered-down code
    localparam int SEARCH = 64;                 // 16 codes, four cycles each
    localparam realtime SETTLE = 8.0;           // det after a code change
    localparam int MARGIN_UV = 2000;            // hold's step when trk falls
    localparam int HELD_PD_UV = 1800000;        // held drifts to vdd in power-down
    localparam int FLOOR_UV = 100000;           // det far off resonance
    localparam int PEAK_UV = 300000;            // det's rise at resonance
    localparam realtime LIMIT = 4.0e6;          // simulated-time limit, ns

    logic clk = 1'b0, rst_n, pd, warm = 1'b0;  // rst_n and pd x until power-up
    logic dec = 1'b0;
    logic [3:0] b;
    logic stb, trk, done, az;

    cal_ctrl #(.N_WAIT(N_WAIT)) dut (.clk, .rst_n, .pd, .warm, .dec, .b, .stb, .trk, .done, .az);

    always #(T / 2) clk = ~clk;

    logic awake;
    assign awake = (pd === 1'b0) && (rst_n === 1'b1);

    // ---- behavioural detector, hold and comparator --------------------------------------------
    int curve [16];                             // det against the code
    int offset_uv = 800;                        // offset left after az, under the margin
    localparam int AZ_RAW_UV = -4300;           // the offset that az stores: later codes win
    localparam realtime AZ_SETTLE = 100.0;      // az's settling in this model only
    logic [3:0] det_code = B_OFF;               // the code det has settled to
    int held_frozen = HELD_PD_UV;

    always @(b) det_code <= #(SETTLE) b;        // transport delay: every change arrives

    function automatic int det_uv();
        return $isunknown(det_code) ? 0 : curve[det_code];
    endfunction

    function automatic int held_uv();
        return (trk === 1'b1) ? det_uv() : held_frozen;
    endfunction

    always @(negedge trk) held_frozen = det_uv() + MARGIN_UV;
    always @(posedge pd or negedge rst_n) #0.5 held_frozen = HELD_PD_UV;

    // az stores the offset if it stays high with trk high and stb low for AZ_SETTLE and det has
    // settled on b at its fall; power-down loses what it stored
    logic az_ok = 1'b0;
    logic storing;
    realtime storing_from = -1.0, storing_to = -1.0;
    assign storing = (az === 1'b1) && (trk === 1'b1) && (stb === 1'b0);
    always @(posedge storing) storing_from = $realtime;
    always @(negedge storing) storing_to = $realtime;
    always @(posedge az) az_ok = 1'b0;
    always @(negedge az) begin
        #0;                                     // storing's own edge at this instant first
        az_ok = awake && storing_from >= 0 && $realtime - storing_from >= AZ_SETTLE - 0.001
                && (storing_to <= storing_from || $realtime - storing_to < 0.001)
                && det_code === b;
    end
    always @(posedge pd or negedge rst_n) az_ok = 1'b0;

    function automatic int offset_now();
        return offset_uv + (az_ok ? 0 : AZ_RAW_UV);
    endfunction

    always @(posedge stb) begin
        dec <= (det_uv() > held_uv() + offset_now());
        if ($test$plusargs("trace"))
            $display("trace %0.1f ns: b=%0d det=%0d held=%0d offset=%0d dec=%b", $realtime, b,
                     det_uv(), held_uv(), offset_now(), det_uv() > held_uv() + offset_now());
    end

    // resonance of width two codes, peaking at code p
    function automatic int lorentz(int c, int p);
        return $rtoi(PEAK_UV / (1.0 + ((c - p) / 2.0) ** 2) + 0.5);
    endfunction

    task automatic set_peak(int p);
        for (int c = 0; c < 16; c++) curve[c] = FLOOR_UV + lorentz(c, p);
    endtask

    task automatic set_flat();
        for (int c = 0; c < 16; c++) curve[c] = FLOOR_UV + PEAK_UV / 2;
    endtask

    // two resonances: integers, so det(p1) == det(p2) exactly
    task automatic set_two(int p1, int p2);
        for (int c = 0; c < 16; c++) curve[c] = FLOOR_UV + lorentz(c, p1) + lorentz(c, p2);
    endtask

    // ---- checks --------------------------------------------------------------------------------
    int checks = 0, failures = 0;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    function automatic bit same(realtime a, realtime c);
        return (a - c < 0.001) && (c - a < 0.001);
    endfunction

    function automatic void check_off(string when);
        check(stb === 1'b0 && trk === 1'b0 && done === 1'b0 && az === 1'b0 && b === B_OFF,
              $sformatf("outputs not OFF %s: b %b, stb %b, trk %b, done %b, az %b", when, b,
                        stb, trk, done, az));
    endfunction

    // ---- what each wake did ------------------------------------------------------------------
    realtime t_wake = -1.0;                     // pd's or rst_n's release
    realtime t_trk_rise, t_trk_fall1, t_done;   // first trk rise and fall, done's rise
    realtime t_trk_fell = -1.0, t_negclk = -1.0;
    realtime t_az_rise, t_az_fall;              // this wake's last az window
    int n_stb, n_bchg, n_late_stb, n_az;
    logic [3:0] last_code;                      // the last finished search's code
    logic [3:0] stb_code [16];                  // b at each strobe

    function automatic void start_wake();
        t_wake = $realtime;
        n_stb = 0;
        n_bchg = 0;
        n_late_stb = 0;
        t_trk_rise = -1.0;
        t_trk_fall1 = -1.0;
        t_done = -1.0;
        n_az = 0;
        t_az_rise = -1.0;
        t_az_fall = -1.0;
    endfunction

    always @(negedge pd) if (rst_n === 1'b1) start_wake();
    always @(posedge rst_n) if (pd === 1'b0) start_wake();

    always @(posedge stb) if (awake) begin
        if (n_stb == 0)
            check(n_az == 1 && same(t_az_rise, t_trk_rise) && t_az_fall >= 0
                  && t_az_fall - t_az_rise >= N_WAIT * T - 0.001
                  && $realtime - t_az_fall >= T - 0.001,
                  $sformatf({"the first strobe without a whole az window before it: %0d windows, ",
                             "az rose %0.1f ns, fell %0.1f ns, trk rose %0.1f ns before it"},
                            n_az, $realtime - t_az_rise, $realtime - t_az_fall,
                            $realtime - t_trk_rise));
        if (n_stb < 16) stb_code[n_stb] = b;
        n_stb++;
        if (t_done >= 0) n_late_stb++;
    end
    always @(posedge az) if (awake) begin
        n_az++;
        t_az_rise = $realtime;
        t_az_fall = -1.0;
    end
    always @(negedge az) if (awake) t_az_fall = $realtime;

    // az only with trk high and stb low, never at a strobe's rise, and low in DONE
    always @(az or stb or trk) begin
        #0.001;
        if (az === 1'b1)
            check(trk === 1'b1 && stb === 1'b0,
                  $sformatf("az high with trk %b, stb %b", trk, stb));
    end
    always @(posedge stb) begin : stb_az
        realtime t;
        t = $realtime;
        #0.001 check(az === 1'b0 && !same(t_az_fall, t), $sformatf("a strobe with az %b", az));
    end
    always @(posedge clk) if (awake && done === 1'b1) begin
        #1;
        if (done === 1'b1) check(az === 1'b0, "az high in DONE");
    end
    always @(posedge trk) if (awake && t_trk_rise < 0) t_trk_rise = $realtime;
    always @(negedge trk) begin
        t_trk_fell = $realtime;
        if (awake && t_trk_fall1 < 0) t_trk_fall1 = $realtime;
    end
    always @(posedge done) if (awake) t_done = $realtime;
    always @(negedge clk) t_negclk = $realtime;

    // b moves on the falling edge; in a search only with the hold open for a quarter cycle
    always @(b) if (awake) begin
        n_bchg++;
        check(same($realtime, t_negclk), $sformatf("b moved to %0d off the falling edge", b));
        if (n_bchg == 1)
            check(b === 4'd0 && trk === 1'b1, $sformatf("b left OFF for %0d, trk %b", b, trk));
        else if (t_done >= 0 && $realtime > t_done + T / 2 + 0.001)
            check(1'b0, $sformatf("b moved to %0d after done", b));
        else
            check(trk === 1'b0 && $realtime - t_trk_fell >= T / 4 - 0.001,
                  $sformatf("b moved to %0d with trk %b, %0.2f ns after trk fell", b, trk,
                            $realtime - t_trk_fell));
    end

    // OFF throughout power-down and reset, at every clock edge
    always @(clk) if (pd === 1'b1 || rst_n === 1'b0) begin
        #1;
        if (pd === 1'b1 || rst_n === 1'b0) check_off("while pd is high or rst_n low");
    end

    // ---- sequences -----------------------------------------------------------------------------
    function automatic realtime first_rise_after(realtime t);
        return T / 2 + T * $ceil((t - T / 2) / T);
    endfunction

    task automatic release_pd();                // pd falls 3.3 ns after a rising edge
        @(posedge clk);
        #3.3 pd = 1'b0;
        #0.001;                                 // the wake's monitor has run
    endtask

    task automatic wait_until(realtime t);
        check(t >= $realtime, $sformatf("bench: %0.3f ns has passed", t));
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic power_down();                // pd rises 5.3 ns after a rising edge
        @(posedge clk);
        #5.3;
        check(n_late_stb == 0, $sformatf("%0d strobes after done", n_late_stb));
        pd = 1'b1;
        #0.001 check_off("at pd's rise");
        repeat (4) @(posedge clk);
    endtask

    task automatic wait_done();
        int n;
        n = 0;
        while (done !== 1'b1 && n < 3 + N_WAIT + SEARCH + 4) begin
            @(posedge clk);
            n++;
        end
    endtask

    // the wake from its release to done: a whole search onto code, or the warm path onto code
    task automatic end_wake(string name, bit search, logic [3:0] code);
        realtime e1;
        bit in_order;
        #0.001;
        e1 = first_rise_after(t_wake);
        wait_done();
        #(T);
        check(done === 1'b1, {name, ": no done"});
        check(b === code, $sformatf("%s: b %0d, not %0d", name, b, code));
        check(same(t_trk_rise, e1 + 2 * T),
              $sformatf("%s: trk rose %0.1f ns after release's first edge, not two cycles", name,
                        t_trk_rise - e1));
        check(same(t_done, e1 + (2 + N_WAIT + (search ? SEARCH : 0)) * T),
              $sformatf("%s: done %0.1f ns after release's first edge, not %0d cycles", name,
                        t_done - e1, 2 + N_WAIT + (search ? SEARCH : 0)));
        check(n_az == 1, $sformatf("%s: %0d az windows, not one", name, n_az));
        check(same(t_az_rise, e1 + 2 * T) && same(t_az_fall, e1 + (2 + N_WAIT) * T),
              $sformatf("%s: az from %0.1f to %0.1f ns after release's first edge, not %0d to %0d",
                        name, t_az_rise - e1, t_az_fall - e1, 2 * T, (2 + N_WAIT) * T));
        if (search) begin
            check(n_stb == 16, $sformatf("%s: %0d strobes, not 16", name, n_stb));
            in_order = 1'b1;
            for (int i = 0; i < 16 && i < n_stb; i++) in_order &= (stb_code[i] === 4'(i));
            check(in_order, {name, ": codes at the strobes not 0 to 15 in order"});
            check(same(t_trk_fall1 - t_trk_rise, (N_WAIT + 4) * T),
                  $sformatf("%s: first track window %0.1f ns, not %0d cycles", name,
                            t_trk_fall1 - t_trk_rise, N_WAIT + 4));
            check(dut.valid === 1'b1 && dut.stored === code,
                  $sformatf("%s: stored %0d valid %b after a finished search", name, dut.stored,
                            dut.valid));
            last_code = code;
        end else begin
            check(n_stb == 0, $sformatf("%s: the warm wake strobed %0d times", name, n_stb));
        end
    endtask

    task automatic wake(string name, bit search, logic [3:0] code);
        release_pd();
        end_wake(name, search, code);
        power_down();
    endtask

    // a pd pulse at a point of a cold search onto peak, then the whole new search
    //   loc: -1 WAIT, 0..15 slot k, 16 DONE; v: 0 1 ns across an edge, 1 1 ns inside a half
    //   cycle, 2 7 ns, 3 70 ns
    task automatic pd_pulse(int loc, int v, int peak);
        realtime e1, t0, t, width;
        logic [3:0] st0;
        logic va0;
        string name;
        int c;
        if (loc < 0) name = $sformatf("pd pulse %0d in WAIT", v);
        else if (loc > 15) name = $sformatf("pd pulse %0d in DONE", v);
        else name = $sformatf("pd pulse %0d at k = %0d", v, loc);
        set_peak(peak);
        warm = 1'b0;
        release_pd();
        e1 = first_rise_after(t_wake);
        st0 = dut.stored;
        va0 = dut.valid;
        if (loc > 15) begin
            wait_done();
            t0 = t_done + 2 * T;
        end else begin
            t0 = e1 + 2 * T + (loc < 0 ? 3 + v : N_WAIT + 4 * loc) * T;
        end
        c = (loc + 4) % 4;
        case (v)
            0: begin t = t0 + c * T + ((loc + 4) / 4 % 2) * T / 2 - 0.5; width = 1.0; end
            1: begin t = t0 + c * T + 4.3; width = 1.0; end
            2: begin t = t0 + ((c + 1) % 4) * T + 6.3; width = 7.0; end
            default: begin t = t0 + ((c + 2) % 4) * T + 2.3; width = 70.0; end
        endcase
        wait_until(t);
        if (loc < 0)
            check(trk === 1'b1 && az === 1'b1 && n_stb == 0 && done === 1'b0,
                  {name, ": not in WAIT"});
        else if (loc > 15)
            check(done === 1'b1, {name, ": not in DONE"});
        else
            check(done === 1'b0 && (n_stb == loc || n_stb == loc + 1),
                  $sformatf("%s: %0d strobes before the pulse", name, n_stb));
        pd = 1'b1;
        #0.001 check_off({name, ", at pd's rise"});
        #(width - 0.001) pd = 1'b0;
        if (loc <= 15)
            check(dut.stored === st0 && dut.valid === va0,
                  $sformatf("%s: the cut search changed stored %0d valid %b to %0d %b", name,
                            st0, va0, dut.stored, dut.valid));
        end_wake({name, ", the search after it"}, 1'b1, 4'(peak));
        power_down();
    endtask

    // a 1 ns pd pulse at slot k of a cold search, then a warm wake: onto the old stored code
    task automatic cut_then_warm(int k, logic [3:0] old);
        realtime e1;
        set_peak((old + 5 + k) % 16);
        warm = 1'b0;
        release_pd();
        e1 = first_rise_after(t_wake);
        wait_until(e1 + (2 + N_WAIT + 4 * k + 2) * T + 4.3);
        pd = 1'b1;
        warm = 1'b1;
        #1.0 pd = 1'b0;
        end_wake($sformatf("warm wake after a search cut at k = %0d", k), 1'b0, old);
        power_down();
        warm = 1'b0;
    endtask

    // warm toggled at each falling edge from pd's release into slot 0, at `last` for WAIT's last
    // edge, where the controller decides warm or search
    task automatic toggled_wake(string name, bit last, bit search, logic [3:0] code);
        realtime e1;
        release_pd();
        e1 = first_rise_after(t_wake);
        warm = ~last;
        for (int j = 0; j <= N_WAIT + 3; j++) begin
            wait_until(e1 + j * T + T / 2);
            warm = last ^ 1'((N_WAIT + 1 - j) & 1);
        end
        end_wake(name, search, code);
        power_down();
    endtask

    initial begin
        #(LIMIT);
        $fatal(1, "logic_tb: simulated-time limit of %0.0f ns reached", LIMIT);
    end

    initial begin
        // power-up: rst_n low with pd high, then a warm wake with nothing stored: a search, on a
        // curve where one without az picks 11
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #0.001 check_off("at power-up in reset");
        check(dut.valid === 1'b0, "valid not cleared by rst_n");
        #44 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        warm = 1'b1;
        set_two(4, 11);
        wake("first wake from power-up, warm with nothing stored", 1'b1, 4'd4);
        warm = 1'b0;

        // the chosen code at every peak position, with the offset of either sign
        for (int s = 0; s < 2; s++) begin
            offset_uv = s ? -800 : 800;
            for (int p = 0; p < 16; p++) begin
                set_peak(p);
                wake($sformatf("peak at %0d, offset %0d uV", p, offset_uv), 1'b1, 4'(p));
            end
        end
        offset_uv = 800;
        // no code beats code 0 by the margin: 0
        set_flat();
        wake("flat curve", 1'b1, 4'd0);
        // the later of two equal peaks does not beat the earlier by the margin: the earlier
        set_two(4, 11);
        wake("equal peaks at 4 and 11", 1'b1, 4'd4);
        set_two(7, 8);
        wake("equal peaks at 7 and 8", 1'b1, 4'd7);
        set_two(0, 15);
        wake("equal peaks at 0 and 15", 1'b1, 4'd0);

        // the warm path: onto the stored code, whatever det says now
        set_peak(9);
        wake("cold wake onto 9", 1'b1, 4'd9);
        warm = 1'b1;
        set_peak(2);
        wake("warm wake with 9 stored", 1'b0, 4'd9);
        wake("second warm wake with 9 stored", 1'b0, 4'd9);

        // warm toggled at each cycle of WAIT: its value at WAIT's last edge decides, az runs whole
        set_two(4, 11);
        toggled_wake("warm toggled in WAIT, 1 at its end, 9 stored", 1'b1, 1'b0, 4'd9);
        toggled_wake("warm toggled in WAIT, 0 at its end, 9 stored", 1'b0, 1'b1, 4'd4);
        warm = 1'b0;

        // pd pulses in WAIT, at every k and in DONE
        for (int loc = -1; loc <= 16; loc++)
            for (int v = 0; v < 4; v++)
                pd_pulse(loc, v, (5 * (4 * (loc + 1) + v) + 3) % 16);

        // a search cut at every k leaves the stored code as it was
        for (int k = 0; k < 16; k++) cut_then_warm(k, last_code);

        // rst_n in the middle of a search: OFF at once, nothing stored, the next wake searches
        set_peak(12);
        release_pd();
        #((3 + N_WAIT + 4 * 6) * T);
        rst_n = 1'b0;
        warm = 1'b1;
        #0.001 check_off("at rst_n's fall in a search");
        check(dut.valid === 1'b0, "rst_n in a search left the stored code valid");
        #7 rst_n = 1'b1;
        end_wake("warm wake after rst_n in a search", 1'b1, 4'd12);
        power_down();
        wake("warm wake with 12 stored", 1'b0, 4'd12);

        // rst_n while powered down: the next warm wake searches
        #3 rst_n = 1'b0;
        #0.001 check_off("at rst_n's fall in power-down");
        #30 rst_n = 1'b1;
        set_peak(3);
        wake("warm wake after rst_n in power-down", 1'b1, 4'd3);

        // rst_n in WAIT drops az at once; the warm wake after it searches behind a whole window
        set_two(7, 8);
        warm = 1'b1;
        release_pd();
        #((3 + N_WAIT / 2) * T);
        check(az === 1'b1 && done === 1'b0, "not in WAIT before rst_n's fall");
        rst_n = 1'b0;
        #0.001 check_off("at rst_n's fall in WAIT");
        check(dut.valid === 1'b0, "rst_n in WAIT left the stored code valid");
        #7 rst_n = 1'b1;
        end_wake("warm wake after rst_n in WAIT", 1'b1, 4'd7);
        power_down();

        // warm toggled through WAIT with nothing stored: a search whatever warm
        #3 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        set_two(4, 11);
        toggled_wake("warm toggled in WAIT, 1 at its end, nothing stored", 1'b1, 1'b1, 4'd4);
        warm = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
