// Power-up offset calibration
`timescale 1ns / 1ps

module ref_cal #(
    parameter logic [4:0] RESET_CODE    = 5'b11111,
    parameter int         WAIT_CYCLES        = 16,
    parameter int         FIRST_TRACK_CYCLES = 18,
    parameter int         TRACK_CYCLES       = 10,
    parameter int         SETTLE_CYCLES      = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,
    output logic       swap,
    output logic       sample,
    output logic       track,
    output logic       strobe,
    output logic [4:0] code,
    output logic       half,
    output logic       done
);

    localparam int LONGEST_TRACK = (FIRST_TRACK_CYCLES > TRACK_CYCLES) ? FIRST_TRACK_CYCLES : TRACK_CYCLES;
    localparam int LONGEST = (WAIT_CYCLES > LONGEST_TRACK)
                           ? ((WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES)
                           : ((LONGEST_TRACK > SETTLE_CYCLES) ? LONGEST_TRACK : SETTLE_CYCLES);
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

    localparam logic [2:0] WAIT    = 3'd0;
    localparam logic [2:0] TRACK   = 3'd1;
    localparam logic [2:0] OPEN    = 3'd2;
    localparam logic [2:0] SETTLE  = 3'd3;
    localparam logic [2:0] ISOLATE = 3'd4;
    localparam logic [2:0] STROBE  = 3'd5;
    localparam logic [2:0] DONE    = 3'd6;

    logic [2:0]             state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             trial;
    logic                   ready_meta;
    logic                   ready_sync;

    // synchronise ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // Release of rst_n needs no synchroniser of its own. Until ready_sync
    // rises two clocks later, every register below keeps its reset value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= WAIT;
            count  <= '0;
            trial  <= 5'b10000;
            code   <= RESET_CODE;
            swap   <= 1'b0;
            sample <= 1'b1;
            track  <= 1'b1;
            strobe <= 1'b0;
            half   <= 1'b0;
            done   <= 1'b0;
        end else if (state != DONE && !ready_sync) begin
            // start again from the wait whenever ready drops before done
            state  <= WAIT;
            count  <= '0;
            trial  <= 5'b10000;
            code   <= RESET_CODE;
            swap   <= 1'b0;
            sample <= 1'b1;
            track  <= 1'b1;
            strobe <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
                        state <= TRACK;
                        count <= '0;
                        code  <= trial;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The first trial follows the step from the reset code, the
                // largest code step of the search, so it tracks longer.
                TRACK: begin
                    if (count == COUNT_WIDTH'((trial == 5'b10000 ? FIRST_TRACK_CYCLES : TRACK_CYCLES) - 1)) begin
                        state  <= OPEN;
                        count  <= '0;
                        sample <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                OPEN: begin
                    state <= SETTLE;
                    swap  <= 1'b1;
                end

                SETTLE: begin
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= ISOLATE;
                        count <= '0;
                        track <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The comparator kicks its inputs at the strobe, so the
                // tracked capacitor must be off VREF before strobe rises.
                ISOLATE: begin
                    state  <= STROBE;
                    strobe <= 1'b1;
                end

                STROBE: begin
                    // cmp high means the held state-0 VREF is below state 1, so the code is still low
                    strobe <= 1'b0;
                    swap   <= 1'b0;
                    trial  <= trial >> 1;
                    if (trial[0]) begin
                        state <= DONE;
                        code  <= cmp ? code : (code & ~trial);
                        half  <= 1'b1;
                        done  <= 1'b1;
                    end else begin
                        state  <= TRACK;
                        sample <= 1'b1;
                        track  <= 1'b1;
                        code   <= (cmp ? code : (code & ~trial)) | (trial >> 1);
                    end
                end

                default: begin
                    state <= DONE;
                end
            endcase
        end
    end

endmodule
