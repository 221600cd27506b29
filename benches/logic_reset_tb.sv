// logic_reset_tb: the reset test of cal_ctrl in Icarus.
//
// Every input starts unknown; then rst_n is applied, low and then high, with the clock running
// and pd, warm and dec defined. Each output bit (b[3:0], stb, trk, done, az) that is x or z is
// counted at several times with pd high, through a wake after pd's release, and through a second,
// warm wake (az is sampled high in each wake's WAIT). Prints "reset_samples = N" and
// "unknown_outputs = N", or ends with $fatal if its simulated-time limit runs out.
`timescale 1ns / 1ps
module logic_reset_tb;
    localparam realtime T = 20.0;               // 50 MHz
    localparam realtime LIMIT = 1.0e5;          // simulated-time limit, ns

    logic clk, rst_n, pd, warm, dec;            // all x at power-up
    logic [3:0] b;
    logic stb, trk, done, az;
    logic clk_on = 1'b0;

    cal_ctrl dut (.clk, .rst_n, .pd, .warm, .dec, .b, .stb, .trk, .done, .az);

    always #(T / 2) if (clk_on) clk = ~clk;
    always @(posedge stb) dec <= (b == 4'd9);   // the comparator wins at code 9 only

    int unknown = 0, samples = 0;

    function automatic bit is_x(logic v);
        return v !== 1'b0 && v !== 1'b1;
    endfunction

    // bit by bit: Icarus 13 can call a concatenation of known values unknown
    task automatic sample(string when);
        int n;
        n = is_x(stb) + is_x(trk) + is_x(done) + is_x(az);
        for (int i = 0; i < 4; i++) n += is_x(b[i]);
        samples++;
        unknown += n;
        if (n > 0)
            $display("UNKNOWN at %0.1f ns, %s: b %b, stb %b, trk %b, done %b, az %b", $realtime,
                     when, b, stb, trk, done, az);
    endtask

    task automatic sample_cycles(string when, int n_cycles);
        repeat (n_cycles) @(posedge clk);
        #3 sample(when);
    endtask

    initial begin
        #(LIMIT);
        $fatal(1, "logic_reset_tb: simulated-time limit of %0.0f ns reached", LIMIT);
    end

    initial begin
        #50;                                    // every input unknown
        clk = 1'b0;
        clk_on = 1'b1;
        pd = 1'b1;
        warm = 1'b1;
        dec = 1'b0;
        rst_n = 1'b0;
        #1 sample("rst_n low");
        #60 rst_n = 1'b1;
        #1 sample("just after rst_n's release, pd high");
        sample_cycles("pd high, 1 cycle after reset", 1);
        sample_cycles("pd high, 4 cycles after reset", 3);
        sample_cycles("pd high, 10 cycles after reset", 6);

        // a wake: warm with nothing stored, so a search
        pd = 1'b0;
        #1 sample("just after pd's release");
        for (int i = 0; i < 12; i++) sample_cycles($sformatf("wake, cycle %0d", 8 * (i + 1)), 8);

        // a second wake, warm onto the stored code
        pd = 1'b1;
        #1 sample("pd high after the search");
        sample_cycles("pd high after the search, 4 cycles", 4);
        pd = 1'b0;
        for (int i = 0; i < 6; i++)
            sample_cycles($sformatf("warm wake, cycle %0d", 4 * (i + 1)), 4);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
