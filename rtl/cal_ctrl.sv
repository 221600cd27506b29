// cal_ctrl: the calibration controller of bistack-lna.
//
// After pd is released it waits N_WAIT cycles with the hold tracking, tries codes 0 to 15 for four
// cycles each, keeps the last code whose det beat held, then applies and stores that code; a warm
// wake onto a stored code skips the search. The comparator stores its offset (az) through every
// WAIT, warm or not. pd stops everything at once, and only a finished search writes the stored
// code. b moves on the falling edge, half a cycle after the hold opens.
`timescale 1ns / 1ps
module cal_ctrl #(
    parameter int unsigned N_WAIT = 16,       // WAIT length in clock cycles, >= 2
    parameter logic [3:0]  B_OFF  = 4'b1111   // bank code while powered down: every switch on,
                                              // so no switch drain sits at vdd (no off-leakage)
) (
    input  logic       clk,     // 50 MHz bench clock
    input  logic       rst_n,   // power-on reset, active low, asynchronous
    input  logic       pd,      // power-down, active high, asynchronous assert
    input  logic       warm,    // 1: wake onto the stored code if one is valid
    input  logic       dec,     // comparator decision: det > held
    output logic [3:0] b,       // bank code
    output logic       stb,     // comparator strobe
    output logic       trk,     // track-and-hold: 1 = track
    output logic       done,    // calibration finished, b is final
    output logic       az       // comparator auto-zero: 1 = store its offset
);

    typedef enum logic [1:0] {S_OFF, S_WAIT, S_SEARCH, S_DONE} state_t;

    // ---- pd synchroniser: asserts at once, releases after two rising edges ----------------
    logic [1:0] pd_sync;
    logic       pd_set;              // either pd or the power-on reset forces OFF at once
    assign pd_set = pd | ~rst_n;
    always_ff @(posedge clk or posedge pd_set) begin
        if (pd_set) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], 1'b0};
    end
    logic off;                       // asynchronous-assert, synchronous-release OFF
    assign off = pd_sync[1];

    // ---- state machine (reset by off, which rst_n and pd both assert) ----------------------
    state_t     state;
    localparam int unsigned WW = $clog2(N_WAIT);   // width of the WAIT counter
    logic [WW-1:0] wait_cnt;         // counts WAIT cycles, 0 .. N_WAIT - 1
    logic [3:0] k;                   // code under test
    logic [1:0] cyc;                 // cycle within the code's slot
    logic [3:0] best;                // best code of this search
    logic [3:0] b_next;              // what b takes at the next falling edge
    logic [3:0] stored;              // code of the last finished search (rst_n domain)
    logic       valid;               // stored holds a finished search's code

    always_ff @(posedge clk or posedge off) begin
        if (off) begin
            state    <= S_OFF;
            wait_cnt <= '0;
            k        <= '0;
            cyc      <= '0;
            best     <= '0;
            stb      <= 1'b0;
            trk      <= 1'b0;
            done     <= 1'b0;
            az       <= 1'b0;
            b_next   <= B_OFF;
        end else begin
            case (state)
                S_OFF: begin                       // first edge after release
                    state    <= S_WAIT;
                    wait_cnt <= '0;
                    trk      <= 1'b1;
                    az       <= 1'b1;
                    b_next   <= 4'd0;
                end
                S_WAIT: begin
                    if (wait_cnt == WW'(N_WAIT - 1)) begin
                        // az ends with WAIT: det has settled at code 0 and slot 0's strobe is
                        // two cycles away. Warm or search is decided only here, so az has run
                        // whole in every WAIT.
                        az <= 1'b0;
                        if (warm && valid) begin   // warm path: onto the stored code
                            state  <= S_DONE;
                            trk    <= 1'b0;
                            b_next <= stored;
                            done   <= 1'b1;
                        end else begin             // slot 0: held keeps tracking
                            state  <= S_SEARCH;
                            k      <= 4'd0;
                            cyc    <= 2'd0;
                            b_next <= 4'd0;
                        end
                    end else begin
                        wait_cnt <= wait_cnt + 1'b1;
                    end
                end
                S_SEARCH: begin
                    cyc <= cyc + 2'd1;
                    case (cyc)
                        2'd1: stb <= 1'b1;         // entering cycle 2: decide
                        2'd2: begin                // entering cycle 3: dec, latched a cycle ago
                            stb <= 1'b0;
                            if (k == 4'd0) begin
                                best <= 4'd0;      // trk is still high from WAIT
                            end else if (dec) begin
                                best <= k;
                                trk  <= 1'b1;      // held re-tracks the winner's det
                            end
                        end
                        2'd3: begin                // entering the next slot's cycle 0
                            trk <= 1'b0;           // hold opens first; b moves half a cycle later
                            if (k == 4'd15) begin
                                state  <= S_DONE;
                                b_next <= best;
                                done   <= 1'b1;
                            end else begin
                                k      <= k + 4'd1;
                                b_next <= k + 4'd1;
                            end
                        end
                        default: ;
                    endcase
                end
                S_DONE: ;                          // hold b, done until pd
                default: state <= S_OFF;
            endcase
        end
    end

    // ---- bank code on the falling edge: the hold opens half a cycle before the tank steps ----
    always_ff @(negedge clk or posedge off) begin
        if (off) b <= B_OFF;
        else     b <= b_next;
    end

    // ---- stored code: kept through pd, cleared only by rst_n --------------------------------
    // Written on the edge that ends the last slot of a finished search (the edge that enters
    // DONE), never by a warm wake and never by a search that pd cut short (off holds it off).
    logic       search_ends;
    assign search_ends = (state == S_SEARCH) && (cyc == 2'd3) && (k == 4'd15);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored <= '0;
            valid  <= 1'b0;
        end else if (search_ends) begin
            stored <= best;
            valid  <= 1'b1;
        end
    end

endmodule
